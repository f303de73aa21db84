name = "wrongcorner"
kit = "sky130_fd_sc_hd"

[[library]]
name = "ogrin"
cells = ["dlclkp_1"]
corners = ["tt_070C_1v70"]
