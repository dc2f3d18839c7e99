# sinc2 decimator constraints

# Clock at 500 kHz with edges under 5 ns
create_clock -name CLK -period 2000.0 [get_ports CLK]
set_input_transition 5.0 [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks CLK]
}

# Drive and load at the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {BS EN}]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# BS from the converter's retiming flip-flop, launched by CLK rising
# The delay from CLK rising to BS at mid-supply over 427 clocks read 29.81 to
# 29.91 ns at slow_cold and 17.40 to 17.43 ns at fast_hot, in the modulator
# runs of commit f382e85 (build/main/ci_first_spec/modulator/slow_cold/bitstream.dat
# and build/main/ci_first_spec/modulator/fast_hot/bitstream.dat).
set_input_delay -clock CLK -max 29.92 [get_ports BS]
set_input_delay -clock CLK -min 17.40 [get_ports BS]

# EN is asynchronous
# It clears every register at once and its release is synchronised by two
# flip-flops, so only a bound of half a clock is kept on it.
set_input_delay -clock CLK 0.0 [get_ports EN]
set_max_delay 1000.0 -ignore_clock_latency -from [get_ports EN]
set_false_path -hold -from [get_ports EN]

# Sample CODE and READY on CLK falling, as BS is sampled
set_output_delay -clock CLK -clock_fall -max 100.0 [get_ports {CODE[*] READY}]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports {CODE[*] READY}]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
