name = "named_twice"
kit = "sky130_fd_sc_hd"

[[library]]
name = "mine"
cells = ["clkinv_1", "clkinv_1"]
corners = ["tt_025C_1v80"]
