name = "twice"
kit = "sky130_fd_sc_hd"

[[library]]
name = "ogrin"
cells = ["dlclkp_1"]
corners = ["tt_025C_1v80"]

[[library]]
name = "other"
cells = ["dlclkp_1", "dlxtp_1"]
corners = ["tt_025C_1v80"]
