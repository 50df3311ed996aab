// ---------------------------------------------------------------------------
// reset_tb.sv  trim search outputs after reset
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module reset_tb #(
  parameter int UNKNOWN_INPUTS = 0    // 1 holds start and osc_clk at x
);

  localparam real REF_HALF_NS = 500.0;
  localparam real OSC_HALF_NS = 125.0;

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       start;
  logic       osc_clk;
  logic [6:0] trim;
  logic       done;
  logic       fail;

  bt_trim_search search (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .osc_clk(osc_clk),
    .trim(trim), .done(done), .fail(fail)
  );

  always #(REF_HALF_NS) clk_ref = ~clk_ref;

  initial
    if (UNKNOWN_INPUTS) begin
      start   = 1'bx;
      osc_clk = 1'bx;
    end else begin
      start   = 1'b0;
      osc_clk = 1'b0;
      forever #(OSC_HALF_NS) osc_clk = ~osc_clk;
    end

  function automatic int unknown_bits;
    logic [8:0] outputs;
    int         bits;
    outputs = {trim, done, fail};
    bits = 0;
    for (int index = 0; index < 9; index++)
      bits += $isunknown(outputs[index]);
    return bits;
  endfunction

  // rst_n starts unknown, so its fall is an edge
  initial begin
    #10.0;
    rst_n = 1'b0;
    #(1.0e3);
    $display("unknown_bits in_reset %0d", unknown_bits());
    #(4.0e3 - $realtime);
    rst_n = 1'b1;
    #(20.0e3);
    $display("unknown_bits released %0d", unknown_bits());
    $finish;
  end

endmodule
