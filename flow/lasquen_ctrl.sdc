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
# oscillator's bias, range, bank and trim and get the same budget.
set_output_delay -clock clk -max 12.5 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]

# Each load is the gate capacitance that the pin drives inside the macro,
# from the schematics in spice/, plus 20 fF of wire. ready drives four
# gate inputs of the tag over the same wire. flow/pin_loads.py gives the
# values and the reasons, and its --check fails when they drift apart.
#
#   port      gate fF   load fF
#   en        41.7      61.7
#   tx         9.2      29.2
#   ready      -        29.3
#   code[0]    6.6      26.6
#   code[1]   13.3      33.3
#   code[2]   26.5      46.5
#   code[3]   53.0      73.0
#   dr[0]      8.5      28.5
#   dr[1]     17.0      37.0
#   dr[2]     34.0      54.0
#   dr[3]     68.1      88.1
set_load 0.0617 [get_ports {en}]
set_load 0.0292 [get_ports {tx}]
set_load 0.0293 [get_ports {ready}]
set_load 0.0266 [get_ports {code[0]}]
set_load 0.0333 [get_ports {code[1]}]
set_load 0.0465 [get_ports {code[2]}]
set_load 0.0730 [get_ports {code[3]}]
set_load 0.0285 [get_ports {dr[0]}]
set_load 0.0370 [get_ports {dr[1]}]
set_load 0.0540 [get_ports {dr[2]}]
set_load 0.0881 [get_ports {dr[3]}]
