# ---------------------------------------------------------------------------
# constraint.sdc  clocks, ports and crossings of the trim search
# ---------------------------------------------------------------------------
current_design bt_trim_search

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
# osc_clk is constrained at 20 MHz, well above the fastest code at ff_hot
# (about 6 MHz). Both of its edges clock registers.
set ref_period 1000.0
set osc_period 50.0

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name osc_clk -period $osc_period [get_ports osc_clk]
set_clock_uncertainty 0.2 [all_clocks]

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
# The clocks are asynchronous. Single bits cross through two-flop
# synchronisers, and the count crosses under the req/ack handshake, held
# for at least two reference cycles before it is sampled. Each direction
# keeps a bound of one period of the capturing clock in place of a setup
# check, and has no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks osc_clk] $osc_period
set_max_delay -ignore_clock_latency -from [get_clocks osc_clk] -to [get_clocks clk_ref] $ref_period
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks osc_clk]
set_false_path -hold -from [get_clocks osc_clk] -to [get_clocks clk_ref]

# Every osc_clk register holds its reset value while the window gate is low,
# so the release of rst_n on that side is not timed.
set_false_path -from [get_ports rst_n] -to [get_clocks osc_clk]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set inputs  [get_ports {rst_n start}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock clk_ref -max [expr 0.2 * $ref_period] $inputs
set_input_delay  -clock clk_ref -min 0.0 $inputs
set_output_delay -clock clk_ref -max [expr 0.2 * $ref_period] $outputs
set_output_delay -clock clk_ref -min 0.0 $outputs

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
