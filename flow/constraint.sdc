current_design sensor_ctrl

set clk_name CLK
set clk_port_name CLK
set clk_period 31.25
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]

create_clock -name $clk_name -period $clk_period $clk_port

# PORT GROUPS
set comparator_inputs [get_ports {CMPI CMPQ}]
set async_inputs [get_ports {RST_N START FW_SEL SAT}]
set analog_outputs [get_ports {T[*] INT INTH CHOP RS_N EN_N BIF DI[*] DQ[*] CLKC}]
set result_outputs [get_ports {CODE_I[*] CODE_Q[*] VALID OVF}]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# INPUT DELAYS
# START, FW_SEL and SAT pass two-flop synchronisers and RST_N is retimed, so
# they only get the usual budget of a neighbouring block.
set_input_delay -max [expr $clk_period * $clk_io_pct] -clock $clk_name $async_inputs
set_input_delay -min 0.5 -clock $clk_name $async_inputs

# CLKC rises half a clock after CLK and the comparators may take 10 ns to
# decide, with 2 ns for CLKC to reach them, so CMPI and CMPQ come late in the
# cycle.
set_input_delay -max [expr $clk_period / 2 + 12.0] -clock $clk_name $comparator_inputs
set_input_delay -min 0.5 -clock $clk_name $comparator_inputs

# OUTPUT DELAYS
# The analog controls only need to reach the switch drivers beside the block.
set_output_delay -max 2.0 -clock $clk_name $analog_outputs
set_output_delay -min 0.0 -clock $clk_name $analog_outputs
set_output_delay -max [expr $clk_period * $clk_io_pct] -clock $clk_name $result_outputs
set_output_delay -min 0.0 -clock $clk_name $result_outputs

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
