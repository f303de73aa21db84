name = "wrongkit"
kit = "nokit"
cells = ["dlclkp_1"]
corners = ["tt_025C_1v80"]
