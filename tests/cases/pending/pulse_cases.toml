# Fixed cases on the one-variable table of the constructed library
# two_libraries/build/liberty/ogrin__tt_025C_1v80.lib. Halfway along its CLK slew axis the low pulse
# width (fall_constraint) reads (0.14 + 2.4) / 2 = 1.27 ns.

[[case]]
name = "pulse-agrees"
cell = "sky130_fd_sc_hd__dlclkp_1"
corner = "tt_025C_1v80"
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
table = "fall_constraint"
related_slew_ps = 755
bench_ps = 1272.9
allowed_ps = 3.0

[[case]]
name = "pulse-misses"
cell = "sky130_fd_sc_hd__dlclkp_1"
corner = "tt_025C_1v80"
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
table = "fall_constraint"
related_slew_ps = 755
bench_ps = 1266.9
allowed_ps = 3.0

[[case]]
name = "pulse-with-a-constrained-slew"
cell = "sky130_fd_sc_hd__dlclkp_1"
corner = "tt_025C_1v80"
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
table = "fall_constraint"
related_slew_ps = 755
constrained_slew_ps = 10
bench_ps = 1270
allowed_ps = 3.0

[[case]]
name = "setup-without-a-constrained-slew"
cell = "sky130_fd_sc_hd__dlclkp_1"
corner = "tt_025C_1v80"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_slew_ps = 755
bench_ps = 100
allowed_ps = 3.0
