name = "solo-two"
kit = "sky130_fd_sc_hd"

[[library]]
name = "solo"
cells = ["clkinv_1"]
corners = ["tt_025C_1v80", "ff_n40C_1v95"]
