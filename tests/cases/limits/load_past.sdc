set_input_transition 1.4985 [get_ports A]
set_load 0.19063 [get_ports Y]
