// ---------------------------------------------------------------------------
// model_search_tb.sv  trim search around the oscillator model
// ---------------------------------------------------------------------------
`timescale 1ns/1fs
module model_search_tb #(
  parameter real R_0 = 0.0, W_0 = 0.0, W_1 = 0.0, W_2 = 0.0, W_3 = 0.0, W_4 = 0.0, W_5 = 0.0, W_6 = 0.0,
  parameter real C_EFF = 0.0,
  parameter real V_TH = 0.0, V_REF = 0.0,
  parameter real T_DEAD = 0.0,
  parameter int  TIMEOUT_CYCLES = 20000
);

  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'b1;
  logic       start   = 1'b0;
  logic       en      = 1'b0;
  logic       osc_clk;
  logic [6:0] trim;
  logic       done;
  logic       fail;
  int         cycles  = 0;

  // 1 MHz reference
  always #500 clk_ref = ~clk_ref;
  always @(posedge clk_ref) cycles <= cycles + 1;

  bt_osc_model #(
    .R_0(R_0), .W_0(W_0), .W_1(W_1), .W_2(W_2), .W_3(W_3), .W_4(W_4), .W_5(W_5), .W_6(W_6),
    .C_EFF(C_EFF), .V_TH(V_TH), .V_REF(V_REF), .T_DEAD(T_DEAD)
  ) oscillator (.en(en), .trim(trim), .clk_out(osc_clk));

  bt_trim_search search (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .osc_clk(osc_clk),
    .trim(trim), .done(done), .fail(fail)
  );

  // Reset falls after time zero, so that every asynchronous reset sees an
  // edge, then enable and one start pulse.
  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    rst_n <= 1'b1;
    en    <= 1'b1;
    repeat (3) @(posedge clk_ref);
    start <= 1'b1;
    @(posedge clk_ref);
    start <= 1'b0;
  end

  // end of search or time-out by reference cycles
  initial begin
    wait (rst_n === 1'b1 && start === 1'b1);
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) @(posedge clk_ref);
    if (done !== 1'b1)
      $fatal(1, "search_timeout cycles=%0d trim=%b", cycles, trim);
    repeat (2) @(posedge clk_ref);
    $display("search_end code=%0d done=%b fail=%b period_s=%.12e cycles=%0d",
             trim, done, fail, oscillator.period_s, cycles);
    $finish;
  end

endmodule
