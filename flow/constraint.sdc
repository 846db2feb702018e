# ============================================================================
# constraint.sdc   havcap_logic timing constraints
# ============================================================================
current_design havcap_logic

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 312.5

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set comparator_inputs [get_ports {hi lo}]
set outside_inputs    [get_ports {rst_n fix fix_range[*]}]

# hi and lo come from the hv level_dn inverters, which are weak and slow at
# 1.2 V, so a slow edge is given in place of a driving cell. They change
# only after the cmp strobe that this block launches (level_up, latch,
# level_dn), and the min of 0 still checks hold as if they changed right at
# the clock edge, since the synchronisers take them asynchronously.
set_input_transition 2.0 $comparator_inputs
set_input_delay -clock clk -max 100 $comparator_inputs
set_input_delay -clock clk -min 0   $comparator_inputs

# rst_n, fix and fix_range come from the chip's logic on the same clock.
# A third of the period is left for its registers and routing.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $outside_inputs
set_input_delay -clock clk -max [expr {$clk_period * 0.3}] $outside_inputs
set_input_delay -clock clk -min 0 $outside_inputs

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
set switch_outputs [get_ports {rst exc_a exc_b sel[*] cs track cth cmp fast}]
set strobe_outputs [get_ports {smpr smps range[*]}]

# Each control drives a kit buffer ahead of its level_up shifter. Half a slot
# is left for that path, well above the shifter's few nanoseconds.
set_load 0.010 $switch_outputs
set_output_delay -clock clk -max [expr {$clk_period * 0.5}] $switch_outputs
set_output_delay -clock clk -min 0 $switch_outputs

# Strobes and range leave the macro for the ADC and the chip's logic.
set_load 0.020 $strobe_outputs
set_output_delay -clock clk -max [expr {$clk_period * 0.3}] $strobe_outputs
set_output_delay -clock clk -min 0 $strobe_outputs
