# ============================================================================
# sequencer.sdc  Clock, derates and port constraints of the sequencer
# ============================================================================

# ---- Clock -------------------------------------------------------------------

set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Derates -----------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---- Drivers and loads -------------------------------------------------------

# Each control net runs along the core to its pad's own buffer, about 400 um
# of wire at the platform's estimate of 0.17 fF/um.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.07 [all_outputs]

# ---- Inputs ------------------------------------------------------------------

# rst_n is released asynchronously. It is timed with the control inputs'
# budget, which the two-stage synchroniser does not need but meets.
set control_inputs [get_ports {atten[*] corr_en rst_n}]

set_input_delay -clock clk -max 20.0 $control_inputs
set_input_delay -clock clk -min  1.0 $control_inputs

# comp is launched by the latch, which strobe fires at the falling edge, so
# its delay counts from that edge. 20 ns covers strobe, the decision and the
# SR latch at small overdrive.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min  1.0 [get_ports comp]

# ---- Outputs -----------------------------------------------------------------

# 20 ns of each cycle is kept for the pad gates (RC under 10 ns) and the
# refdiv switches.
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min  0.0 [all_outputs]
