# pll_ctrl timing on the 50 MHz reference and the divider's count clock

create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name div_clk -period 8.0 [get_ports div_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% derate, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The detector and the DAC hang on the same reference net as clk, so their edges come at this pin.
# The clock ports therefore get an edge rate but no driving cell, and every port delay below counts
# from the edge at the pin, so the logic's own clock tree shows in the slack of the half-cycle paths.
set_input_transition 0.2 [get_ports {clk div_clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# The detector's retiming flop launches early on the falling reference edge, so the loop filter, the
# 28-bit add and the clip into the code register have half a period. The 2.0 ns is about twice the
# kit's dfrtn_1 clock-to-output at ss_100C_1v60 (0.91 ns into 20 fF), which leaves room for the
# detector's lighter flop, its clock inverters and the wire. The 0.25 ns is the same cell at ff_n40C_1v95.
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports early]
set_input_delay -clock clk -clock_fall -min 0.25 [get_ports early]

# The DAC's input register takes the code on the falling edge, half a period after the code register.
# The 1.0 ns is the kit's dfxtp_1 setup at ss_100C_1v60 (0.38 ns) with room for the wire. The -0.2 ns
# asks for more hold than the same cell needs at any corner.
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports {code[*]}]
set_output_delay -clock clk -clock_fall -min -0.2 [get_ports {code[*]}]

# The reset is released on a falling reference edge, by a flop like the detector's.
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.25 [get_ports rst_n]

# register bus and status, a quarter period each way
set bus_inputs [get_ports {bus_en bus_we bus_addr[*] bus_wdata[*]}]
set_input_delay -clock clk -max 5.0 $bus_inputs
set_input_delay -clock clk -min 0.25 $bus_inputs

set status_outputs [get_ports {bus_rdata[*] band[*] n_div[*] bias_en lock loss_of_lock}]
set_output_delay -clock clk -max 5.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs

# The Gray count crosses into two falling-edge flops of clk. Only one bit moves per divider edge, so
# every bit must arrive within one divider period, and a hold check against clk means nothing.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk]

# The reset releases the divider-domain count with no relation to div_clk. The count runs freely and
# the logic reads only its differences, so the first count after the release does not matter.
set_false_path -from [get_clocks clk] -to [get_clocks div_clk]
