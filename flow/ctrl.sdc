set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# code and en
# Both leave registers of the transmitter on the rising edge of clk. 1 ns
# covers their clock-to-output delay and the wire to the macro's edge.
set_input_delay 1.0 -clock clk [get_ports {code[*] en}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {code[*] en}]

# en is also the asynchronous reset of every register, and its release is
# timed for recovery and removal with the same input delay. An en from another
# clock domain would still be safe, because in the cycle after the release
# every register but the synchroniser's first stage loads its reset value.

# outputs to the driver latches
# The latches capture on the falling edge that follows the launch, so the
# outputs are given half a period.
set_output_delay 0.0 -clock clk -clock_fall [get_ports {therm[*] bin[*] fast ready}]
# one latch input and its wire
set_load 0.02 [get_ports {therm[*] bin[*] fast ready}]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
