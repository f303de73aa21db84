name = "ci"
kit = "sky130_fd_sc_hd"

[[library]]
name = "ogrin_seq"
cells = ["dlxtp_1", "dlxbn_2"]
corners = ["tt_025C_1v80"]
