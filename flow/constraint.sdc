# ============================================================================
# constraint.sdc: timing of the stage code, clocked by phi2
# ============================================================================

current_design stage_code

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 100.0

create_clock -name phi2 -period $period [get_ports phi2]
set_clock_uncertainty 0.25 [get_clocks phi2]
set_clock_transition  0.20 [get_clocks phi2]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The comparators decide as phi1e falls, 3 ns before phi2 rises, and their
# latches hold the decision until the next fall. h and l are therefore
# given to settle by 2 ns ahead of the edge and to change no sooner than
# 97 ns after it.
set_input_delay -max [expr {$period - 2.0}] -clock phi2 [get_ports {h l}]
set_input_delay -min [expr {$period - 3.0}] -clock phi2 [get_ports {h l}]
set_input_delay 10.0 -clock phi2 [get_ports rst_n]
set_input_transition 0.20 [all_inputs]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# The selects and the code must settle within 5 ns of phi2 rising.
set outputs [get_ports {d1 d0 select_plus select_zero select_minus}]
set_output_delay -max [expr {$period - 5.0}] -clock phi2 $outputs
set_output_delay -min 0.0 -clock phi2 $outputs
set_load 0.02 $outputs

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
