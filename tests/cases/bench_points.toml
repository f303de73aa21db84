# Points where a bench outside Ogrin's own searches disagreed with a written library. The first five come
# from an independent bench (a hand-written deck with .meas lines, plain ngspice, a fixed 1 ps step, its
# own bisection to 0.25 ps, 0.5 fF load), against the libraries of runs ci-bd030c2-2026-12-20 and
# ci-c94be1c-2026-12-21-1. setup-fall-35-750 and pulse-low-71 come from the second bench of
# tests/cases/benches (dlxtp_1_setup.sp and dlclkp_1_pulse_low.sp, the same load and resolution),
# against the libraries of runs ci-5ce76c4-2026-12-21-1 and ci-44c8c9d-2026-12-22-1. A case of a
# pulse-width table gives no constrained slew. Each is judged against the written library of every CI
# run, within the allowance that the point had when the case was written: the 3 ps between-grid bound
# between grid points, the 0.5 ps that a second bench must agree to at a grid point. A refinement that
# later puts a grid value on the point, as it did at 71.25 ps, leaves the allowance as it stands. A case
# that misses stays listed in signoff/pending as case:NAME. The figures of hold-fall-55-782,
# setup-fall-35-750 and pulse-low-71 are run again by the second bench on every `cargo test`
# (tests/second_bench.rs, fixed cases between grid points), which must give them within 0.5 ps.

[[case]]
name = "hold-rise-210-146"
cell = "sky130_fd_sc_hd__dlclkp_1"
corner = "tt_025C_1v80"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_slew_ps = 210
constrained_slew_ps = 146
bench_ps = -59.08
allowed_ps = 3.0

[[case]]
name = "hold-rise-205-151"
cell = "sky130_fd_sc_hd__dlclkp_1"
corner = "tt_025C_1v80"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_slew_ps = 205
constrained_slew_ps = 151
bench_ps = -59.81
allowed_ps = 3.0

[[case]]
name = "setup-rise-70-10"
cell = "sky130_fd_sc_hd__dlclkp_1"
corner = "tt_025C_1v80"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_slew_ps = 70
constrained_slew_ps = 10
bench_ps = 72.39
allowed_ps = 3.0

[[case]]
name = "setup-rise-255-255"
cell = "sky130_fd_sc_hd__dlclkp_1"
corner = "tt_025C_1v80"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_slew_ps = 255
constrained_slew_ps = 255
bench_ps = 118.65
allowed_ps = 0.5

[[case]]
name = "hold-fall-55-782"
cell = "sky130_fd_sc_hd__dlxtp_1"
corner = "tt_025C_1v80"
pin = "D"
related_pin = "GATE"
timing_type = "hold_falling"
table = "fall_constraint"
related_slew_ps = 55.47
constrained_slew_ps = 781.57
bench_ps = -214.78
allowed_ps = 3.0

[[case]]
name = "setup-fall-35-750"
cell = "sky130_fd_sc_hd__dlxtp_1"
corner = "tt_025C_1v80"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
table = "fall_constraint"
related_slew_ps = 34.5
constrained_slew_ps = 750
bench_ps = 221.97
allowed_ps = 3.0

[[case]]
name = "pulse-low-71"
cell = "sky130_fd_sc_hd__dlclkp_1"
corner = "tt_025C_1v80"
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
table = "fall_constraint"
related_slew_ps = 71.25
bench_ps = 170.58
allowed_ps = 3.0
