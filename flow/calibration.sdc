# CLOCK
# High is the stage's track phase, and the falling edge at 50 ns is its sampling instant.
create_clock -name clk -period 100.0 -waveform {0 50} [get_ports clk]

# Bench clock jitter
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Every budget counts from the mean clock arrival at the registers. Before the tree that is the ideal
# edge, and after it the clock pin of the register nearest the mean.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The thermometer settles 5 ns after the sampling edge and holds until the next one, where its latches clear.
set_input_delay {*}$outside -clock_fall -max 5.0 [get_ports {t[*]}]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports {t[*]}]

# The back end launches its word, the mode bits and the reset from registers on the rising edge. A fifth of
# the period covers its clock-to-output and the wiring, and no minimum is assumed.
set backend_inputs [get_ports {r[*] pn_enable pn_wide_mode reset_n}]
set_input_delay {*}$outside -max 20.0 $backend_inputs
set_input_delay {*}$outside -min 0.0 $backend_inputs

# The stage registers the PN controls at the falling edge, 50 ns after launch. Its register's setup and the
# wire there take at most 2 ns.
set stage_outputs [get_ports {pn pn_en pn_wide}]
set_output_delay {*}$outside -clock_fall -max 2.0 $stage_outputs
set_output_delay {*}$outside -clock_fall -min 0.0 $stage_outputs

# The back end captures the corrected word at the rising edge. A tenth of the period covers its setup and the wiring.
set backend_outputs [get_ports {dout[*] overrange g_cal[*]}]
set_output_delay {*}$outside -max 10.0 $backend_outputs
set_output_delay {*}$outside -min 0.0 $backend_outputs
