set_input_transition 1.5015 [get_ports A]
set_load 0.19025 [get_ports Y]
