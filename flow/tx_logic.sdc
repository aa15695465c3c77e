current_design tx_logic

# CLOCK
create_clock -name clk200 -period 5.0 [get_ports clk200]
set_clock_uncertainty -setup 0.20 [get_clocks clk200]
set_clock_uncertainty -hold 0.05 [get_clocks clk200]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk200]

set bus [get_ports {addr[*] wdata[*] we}]
set_input_delay {*}$outside -max 2.0 $bus
set_input_delay {*}$outside -min 0.2 $bus

set word [get_ports {word[*]}]
set_input_delay {*}$outside -max 5.0 $word
set_input_delay {*}$outside -min 0.2 $word

set host [get_ports {rdata[*] word_load ready}]
set_output_delay {*}$outside -max 2.0 $host
set_output_delay {*}$outside -min 0.0 $host

set analog [get_ports {dcc_code[*] chop half drv_en post_en[*] c2[*]}]
set_output_delay {*}$outside -max 2.0 $analog
set_output_delay {*}$outside -min 0.0 $analog

# ser42 passes d0 and d1 on from the falling edge of clk200, so d must settle within half a period
set_output_delay {*}$outside -max 3.0 [get_ports {d[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {d[*]}]

# WORD INTERFACE
# The host holds word for two clk200 cycles and ser84 takes it only on the edge that word_load marks.
# Setup is therefore checked on the second edge after launch, and hold stays on the launch edge.
set_multicycle_path -setup 2 -from $word
set_multicycle_path -hold 1 -from $word

# ASYNCHRONOUS INPUTS
# cmp_q (strongarm on clk100) and the release of rst_n have no fixed phase to clk200. Each meets a
# two-flop synchroniser first, so it keeps a bound of half a period and no hold or removal check.
set asynchronous [get_ports {cmp_q rst_n}]
set_input_delay -clock clk200 0.0 $asynchronous
set_max_delay 2.5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
