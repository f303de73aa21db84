name = "scan_record"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["build/liberty/ogrin_scan__tt_025C_1v80.lib"]
