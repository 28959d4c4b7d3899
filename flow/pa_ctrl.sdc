current_design pa_ctrl

# EN and RANGE come from the radio's 50 MHz register clock. A fifth of the
# period each side is left for the launching register and for the wiring to
# the bias segments, which is ample for a static control block.
set period 20.0
set io_fraction 0.2
create_clock -name vclk -period $period

set inputs [all_inputs]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
# enable gates and wiring in one bias segment, about 50 fF
set_load 0.05 $outputs

# the -min delays are zero, so hold sees the logic's own shortest path
set_input_delay -clock vclk -max [expr {$period * $io_fraction}] $inputs
set_input_delay -clock vclk -min 0.0 $inputs
set_output_delay -clock vclk -max [expr {$period * $io_fraction}] $outputs
set_output_delay -clock vclk -min 0.0 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
