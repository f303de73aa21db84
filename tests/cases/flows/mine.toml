# A library that takes the CI flow's name for one of its cells.
name = "mine"
kit = "sky130_fd_sc_hd"

[[library]]
name = "ogrin"
cells = ["clkinv_1"]
corners = ["tt_025C_1v80"]
