// ---------------------------------------------------------------------------
// bt_osc_model.sv  real-number model of the trimmed oscillator
// ---------------------------------------------------------------------------
`timescale 1ns/1fs
module bt_osc_model #(
  parameter real R_0 = 0.0, W_0 = 0.0, W_1 = 0.0, W_2 = 0.0, W_3 = 0.0, W_4 = 0.0, W_5 = 0.0, W_6 = 0.0,  // ohm
  parameter real C_EFF = 0.0,    // F
  parameter real V_TH = 0.0, V_REF = 0.0,  // V
  parameter real T_DEAD = 0.0    // s, dead time of one ramp
) (input logic en, input logic [6:0] trim, output logic clk_out);

  // -------------------------------------------------------------------------
  // Period equation
  // -------------------------------------------------------------------------
  // T_out = 2 (R(code) C_EFF V_TH / V_REF + T_DEAD)
  // R(code) = R_0 - sum of trim[k] W_k

  function automatic real resistance(input logic [6:0] code);
    return R_0 - code[0] * W_0 - code[1] * W_1 - code[2] * W_2 - code[3] * W_3
               - code[4] * W_4 - code[5] * W_5 - code[6] * W_6;
  endfunction

  function automatic real period(input logic [6:0] code);
    return 2.0 * (resistance(code) * C_EFF * V_TH / V_REF + T_DEAD);
  endfunction

  real period_s;
  always @(trim) period_s = period(trim);
  initial period_s = period(trim);

  // -------------------------------------------------------------------------
  // Output
  // -------------------------------------------------------------------------
  // Each half period is taken from trim as it stands when that half starts.
  // An unknown trim has no period, so clk_out goes unknown until trim is known.

  real half_ns;

  task automatic next_half;
    while ($isunknown(trim)) begin
      clk_out = 1'bx;
      @(trim);
    end
    half_ns = period(trim) * 0.5e9;
    if (!(half_ns > 0.0))
      $fatal(1, "bt_osc_model: half period %g ns at trim %0d is not positive", half_ns, trim);
  endtask

  initial clk_out = 1'b0;

  always begin
    wait (en === 1'b1);
    while (en === 1'b1) begin

      // low half, cut short when en falls
      next_half();
      clk_out = 1'b0;
      fork : low_half
        #(half_ns);
        @(en);
      join_any
      disable low_half;

      // high half, always whole, only while still enabled
      if (en === 1'b1) begin
        next_half();
        clk_out = 1'b1;
        #(half_ns);
        clk_out = 1'b0;
      end
    end
    clk_out = 1'b0;
  end

endmodule
