# Points where an independent bench (a hand-written deck with .meas lines, plain ngspice, a fixed 1 ps
# step, its own bisection to 0.25 ps, 0.5 fF load) disagreed with the scan library of run
# scan-c94be1c-2026-12-21-1, judged by `ogrin pending --flow flows/scan.toml` on the written scan
# library within the 3 ps between-grid bound. A case that misses stays listed in signoff/pending as
# case:NAME. The bench figures are confirmed within 0.5 ps by the second bench of tests/cases/benches
# (tests/second_bench.rs, fixed cases between grid points).

[[case]]
name = "setup-fall-52-76"
cell = "sky130_fd_sc_hd__sdfxtp_1"
corner = "tt_025C_1v80"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_slew_ps = 51.59
constrained_slew_ps = 76.34
bench_ps = 139.34
allowed_ps = 3.0

[[case]]
name = "setup-fall-41-71"
cell = "sky130_fd_sc_hd__sdfxtp_1"
corner = "tt_025C_1v80"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_slew_ps = 40.625
constrained_slew_ps = 71.25
bench_ps = 141.04
allowed_ps = 3.0
