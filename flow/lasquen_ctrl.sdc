# ============================================================================
# lasquen_ctrl.sdc   tag clock and port budgets of lasquen_ctrl
# ============================================================================

current_design lasquen_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 31.25

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# Every request and the reset release come from registers of the tag's own
# logic on clk. The tag may spend 40% of the period (12.5 ns) on its
# clock-to-output delay, decoding and wire. The fastest change is taken at the
# clock edge itself (0 ns), which leaves hold entirely to this block.
set requests [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $requests
set_input_delay -clock clk -max 12.5 $requests
set_input_delay -clock clk -min 0.0  $requests

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# ready is captured by the tag's logic, which keeps 40% of the period
# (12.5 ns) for its own decoding and set-up time. en, tx, code and dr set the
# oscillator's bias, range, bank and trim and get the same budget. Every
# output is loaded with 5 fF. A macro pin is driven through 500 Ohm, so the
# cell sees only its wire and the near end of that resistor.
set_output_delay -clock clk -max 12.5 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]
set_load 0.005 [all_outputs]
