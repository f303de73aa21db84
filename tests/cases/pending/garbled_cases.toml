[[case]]
name = "x"
cell = "c"
