# Created by write_sdc
current_design devrix_ctrl
# Timing Constraints
create_clock -name sclk -period 50.0000 [get_ports {sclk}]
set_propagated_clock [get_clocks {sclk}]
create_clock -name sen -period 100.0000 -waveform {37.5000 87.5000} [get_ports {sen}]
set_propagated_clock [get_clocks {sen}]
set_input_delay 0.0000 -clock [get_clocks {sclk}] -clock_fall -min -add_delay [get_ports {rst_n}]
set_input_delay 5.0000 -clock [get_clocks {sclk}] -clock_fall -max -add_delay [get_ports {rst_n}]
set_input_delay 0.0000 -clock [get_clocks {sclk}] -clock_fall -min -add_delay [get_ports {sdata}]
set_input_delay 5.0000 -clock [get_clocks {sclk}] -clock_fall -max -add_delay [get_ports {sdata}]
set_output_delay -2.0000 -clock [get_clocks {sclk}] -min -add_delay [get_ports {sdo}]
set_output_delay 10.0000 -clock [get_clocks {sclk}] -max -add_delay [get_ports {sdo}]
# Environment
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
# Design Rules
