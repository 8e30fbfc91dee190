# Gain register constraints

current_design bb_ctrl

# Load strobe at the ADC's 40 MHz
create_clock -name load -period 25.0 [get_ports load]

# Gain code and reset come from the ADC clock's domain and may change right after its edge, and the
# outputs must settle at the PGA's switches
set_input_delay -max 5.0 -clock load [get_ports {gain[*] reset_n}]
set_input_delay -min 0.0 -clock load [get_ports {gain[*] reset_n}]
set_output_delay 5.0 -clock load [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.05 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
