current_design devrix_ctrl

set sclk_period 50.0
set sen_gap 10.0

# clocks
create_clock -name sclk -period $sclk_period -waveform [list 0 [expr {$sclk_period / 2}]] [get_ports sclk]

# sen clocks the trim codes and marks each frame's start. The host moves it only while sclk is
# low and at least sen_gap from either sclk edge, so it is timed as a clock of twice the sclk
# period that rises sen_gap after sclk falls and falls sen_gap before sclk rises
create_clock -name sen -period [expr {2 * $sclk_period}] \
    -waveform [list [expr {$sclk_period / 2 + $sen_gap}] [expr {2 * $sclk_period - $sen_gap}]] [get_ports sen]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# host drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {sdata rst_n sclk sen}]
set_load 0.02 [all_outputs]

# inputs, driven by the host within 5 ns of sclk falling
set_input_delay -clock sclk -clock_fall -max 5.0 [get_ports {sdata rst_n}]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports {sdata rst_n}]

# read data, sampled by the host on sclk rising
set_output_delay -clock sclk -max 10.0 [get_ports sdo]
set_output_delay -clock sclk -min -2.0 [get_ports sdo]
