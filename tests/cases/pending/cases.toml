# Fixed cases on the constructed library two_libraries/build/liberty/ogrin__tt_025C_1v80.lib.
# Halfway along the CLK slew axis at GATE slew 10 ps the setup (rise) table reads (110 + 90) / 2 = 100 ps.

[[case]]
name = "agrees"
cell = "sky130_fd_sc_hd__dlclkp_1"
corner = "tt_025C_1v80"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_slew_ps = 755
constrained_slew_ps = 10
bench_ps = 102.9
allowed_ps = 3.0

[[case]]
name = "misses"
cell = "sky130_fd_sc_hd__dlclkp_1"
corner = "tt_025C_1v80"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_slew_ps = 755
constrained_slew_ps = 10
bench_ps = 103.1
allowed_ps = 3.0

[[case]]
name = "left-out"
cell = "sky130_fd_sc_hd__dlclkp_1"
corner = "tt_025C_1v80"
pin = "GATE"
related_pin = "CLK"
timing_type = "recovery_rising"
table = "rise_constraint"
related_slew_ps = 755
constrained_slew_ps = 10
bench_ps = 100
allowed_ps = 3.0
