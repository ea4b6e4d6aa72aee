# March C- sequencer: one 10 ns clock, ports against the macro and the SoC
create_clock -name CLK -period 10 [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set soc_inputs [get_ports {RST_N TEST CTRL A[*] D[*] WE}]
set soc_outputs [get_ports {DONE PASS FAIL_COUNT[*]}]
set macro_outputs [get_ports {MEM_A[*] MEM_WE}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets count from the mean clock arrival at our registers, which sdc.tcl finds once
# the tree is built (plain -clock CLK before it).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# functional inputs, TEST, CTRL and RST_N from SoC registers, 2 ns after the edge
set_input_delay {*}$outside -max 2.0 $soc_inputs
set_input_delay {*}$outside -min 2.0 $soc_inputs

# Q valid within the read access limit of 5 ns
set_input_delay {*}$outside -max 5.0 [get_ports {MEM_Q[*]}]
# earliest Q change, CLK to SAE at the early tap, 0.648 ns at ff and 1.32 V
set_input_delay {*}$outside -min 0.6 [get_ports {MEM_Q[*]}]

# macro input buffers and address flops: 1 ns of setup, held through the edge
set_output_delay {*}$outside -max 1.0 $macro_outputs
set_output_delay {*}$outside -min 0.0 $macro_outputs

# D is set up like A, and the write-data latches are open while CLK is high, so D must
# hold until CLK falls
set_output_delay {*}$outside -max 1.0 [get_ports {MEM_D[*]}]
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay [get_ports {MEM_D[*]}]

# DONE, PASS and the count go to SoC registers, with the inputs' 2 ns
set_output_delay {*}$outside -max 2.0 $soc_outputs
set_output_delay {*}$outside -min 0.0 $soc_outputs
