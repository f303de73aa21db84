name = "wrongkit"
kit = "nokit"

[[library]]
name = "ogrin"
cells = ["dlclkp_1"]
corners = ["tt_025C_1v80"]
