current_design gulcap_seq

# CLOCK
set clk_period 1000
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_load 0.020 [get_ports {EN[*] EN_N[*] D[*] D_N[*]}]   ;# two unit drivers and the wire across the array

# SOC INPUTS
# PD, START, ENROL and the challenge come from SoC flops on the rising edge and are sampled on the falling edge.
set soc_inputs [get_ports {RST_N PD START ENROL CHAL_G[*] CHAL_V[*]}]
set_input_delay -clock CLK -max 100 $soc_inputs
set_input_delay -clock CLK -min 0 $soc_inputs

# ANALOG INPUTS
# DEC is strobed about 250 ns after the rising edge. SWAP rises within the release after the rising edge
# and falls in the auto-zero after the falling edge.
set_input_delay -clock CLK -max 400 [get_ports DEC]
set_input_delay -clock CLK -min 100 [get_ports DEC]
set_input_delay -clock CLK -max 100 [get_ports SWAP]
set_input_delay -clock CLK -min 0 [get_ports SWAP]
set_input_delay -clock CLK -clock_fall -max 100 [get_ports SWAP] -add_delay
set_input_delay -clock CLK -clock_fall -min 0 [get_ports SWAP] -add_delay

# OUTPUTS
# Results and the drive settle in the low phase, ahead of the next release.
set_output_delay -clock CLK -max 100 [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# SWAP TO D
# D follows SWAP within the evaluation, and each ns it takes is lost from the 100 ns amplify window, so
# the path gets 10 ns. The bound counts from the clock edge, so it holds both port delays as well.
set_max_delay 210 -from [get_ports SWAP] -to [get_ports {D[*] D_N[*]}]
