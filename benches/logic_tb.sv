// ---------------------------------------------------------------------------
// logic_tb.sv  trim search around the oscillator model
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module logic_tb #(
  parameter real R_0 = 0.0, W_0 = 0.0, W_1 = 0.0, W_2 = 0.0, W_3 = 0.0, W_4 = 0.0, W_5 = 0.0, W_6 = 0.0,
  parameter real C_EFF = 0.0,
  parameter real V_TH = 0.0, V_REF = 0.0,
  parameter real T_DEAD = 0.0,
  parameter real ENABLE_NS = 0.0,       // oscillator enable, against the first clk_ref rise at 500 ns
  parameter real BUSY_START_NS = 0.0,   // a second start, held high to the end; 0 for none
  parameter real RESET_NS = 0.0,        // reset in the middle of the search; 0 for none
  parameter real TIMEOUT_NS = 6.0e6     // from the last start
);

  localparam real REF_HALF_NS = 500.0;
  localparam real HOLD_NS     = 100.0e3;   // done watched after it rises
  localparam real START_NS    = 5.0e3;
  localparam real PULSE_NS    = 2.0e3;
  localparam real RESET_LEN_NS = 3.0e3;

  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'b0;
  logic       start   = 1'b0;
  logic       en      = 1'b0;
  logic       osc_clk;
  logic [6:0] trim;
  logic       done;
  logic       fail;

  bt_osc_model #(
    .R_0(R_0), .W_0(W_0), .W_1(W_1), .W_2(W_2), .W_3(W_3), .W_4(W_4), .W_5(W_5), .W_6(W_6),
    .C_EFF(C_EFF), .V_TH(V_TH), .V_REF(V_REF), .T_DEAD(T_DEAD)
  ) oscillator (.en(en), .trim(trim), .clk_out(osc_clk));

  bt_trim_search search (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .osc_clk(osc_clk),
    .trim(trim), .done(done), .fail(fail)
  );

  always #(REF_HALF_NS) clk_ref = ~clk_ref;

  initial begin
    #(ENABLE_NS);
    en = 1'b1;
  end

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------
  // Inputs change on falling edges of clk_ref, as a bench in its domain would.

  int         done_drops = 0;
  real        last_start_ns;
  logic [6:0] trim_before;

  task automatic pulse_start;
    start = 1'b1;
    #(PULSE_NS);
    start = 1'b0;
  endtask

  task finish;
    realtime deadline;
    deadline = last_start_ns + TIMEOUT_NS;
    while (done !== 1'b1 && $realtime < deadline)
      #(REF_HALF_NS);
    if (done === 1'b1) begin
      $display("done_at_ns %0.1f", $realtime - last_start_ns);
      fork : watch
        #(HOLD_NS);
        forever @(negedge done) done_drops++;
      join_any
      disable watch;
    end
    $display("result trim %0d done %0d fail %0d done_drops %0d", trim, done, fail, done_drops);
    $finish;
  endtask

  initial begin
    #(4.0 * REF_HALF_NS);
    rst_n = 1'b1;
    #(START_NS - 4.0 * REF_HALF_NS);
    last_start_ns = $realtime;
    fork
      pulse_start();
    join_none

    // start again while busy, and hold it
    if (BUSY_START_NS > 0.0) begin
      #(BUSY_START_NS - $realtime);
      trim_before = trim;
      start = 1'b1;
      #(5.0 * 2.0 * REF_HALF_NS);
      $display("busy trim_before %0d trim_after %0d done %0d", trim_before, trim, done);
    end

    // reset mid-search, then a fresh start
    if (RESET_NS > 0.0) begin
      #(RESET_NS - $realtime);
      rst_n = 1'b0;
      #(RESET_LEN_NS);
      $display("in_reset trim %0d done %0d fail %0d", trim, done, fail);
      rst_n = 1'b1;
      #(START_NS);
      last_start_ns = $realtime;
      pulse_start();
    end

    finish();
  end

endmodule
