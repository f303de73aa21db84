# Characterisation run ci-667a02f-2026-12-19

Written by `ogrin characterize` (src/characterize/write.rs) into build/runs/RUN/summary.md and copied here. Inserted counts are index values added on each axis; the last column is the worst error at points the grid never saw, as a share of its bound.

| cell | corner | arc | index values | inserted | evaluations | worst unseen error (share of bound) |
|---|---|---|---|---|---|---|
| dlclkp_1 | tt_025C_1v80 | CLK-GCLK delay and slew | 9 x 8 | 2 + 1 | 170 | 0.22 |
| dlclkp_1 | tt_025C_1v80 | setup_rising/rise_constraint | 7 x 7 | 4 + 4 | 145 | 0.58 |
| dlclkp_1 | tt_025C_1v80 | setup_rising/fall_constraint | 7 x 7 | 4 + 4 | 145 | 0.58 |
| dlclkp_1 | tt_025C_1v80 | hold_rising/rise_constraint | 7 x 7 | 4 + 4 | 145 | 0.50 |
| dlclkp_1 | tt_025C_1v80 | hold_rising/fall_constraint | 7 x 7 | 4 + 4 | 133 | 0.67 |
| dlclkp_1 | tt_025C_1v80 | min_pulse_width/rise_constraint | 10 x 1 | 7 + 0 | 37 | 0.50 |
| dlclkp_1 | tt_025C_1v80 | min_pulse_width/fall_constraint | 10 x 1 | 7 + 0 | 41 | 0.42 |
| clkinv_1 | tt_025C_1v80 | A-Y delay and slew | 11 x 11 | 4 + 4 | 309 | 0.36 |
| dlclkp_1 | tt_100C_1v80 | CLK-GCLK delay and slew | 8 x 7 | 1 + 0 | 120 | 0.48 |
| dlclkp_1 | tt_100C_1v80 | setup_rising/rise_constraint | 6 x 7 | 3 + 4 | 134 | 0.25 |
| dlclkp_1 | tt_100C_1v80 | setup_rising/fall_constraint | 7 x 7 | 4 + 4 | 131 | 0.46 |
| dlclkp_1 | tt_100C_1v80 | hold_rising/rise_constraint | 7 x 7 | 4 + 4 | 143 | 0.42 |
| dlclkp_1 | tt_100C_1v80 | hold_rising/fall_constraint | 7 x 7 | 4 + 4 | 131 | 0.21 |
| dlclkp_1 | tt_100C_1v80 | min_pulse_width/rise_constraint | 9 x 1 | 6 + 0 | 33 | 0.33 |
| dlclkp_1 | tt_100C_1v80 | min_pulse_width/fall_constraint | 8 x 1 | 5 + 0 | 33 | 0.42 |
| clkinv_1 | tt_100C_1v80 | A-Y delay and slew | 11 x 11 | 4 + 4 | 325 | 0.39 |
| dlclkp_1 | ff_n40C_1v95 | CLK-GCLK delay and slew | 11 x 10 | 4 + 3 | 278 | 0.30 |
| dlclkp_1 | ff_n40C_1v95 | setup_rising/rise_constraint | 7 x 7 | 4 + 4 | 157 | 1.08 |
| dlclkp_1 | ff_n40C_1v95 | setup_rising/fall_constraint | 7 x 7 | 4 + 4 | 141 | 0.42 |
| dlclkp_1 | ff_n40C_1v95 | hold_rising/rise_constraint | 7 x 7 | 4 + 4 | 153 | 0.25 |
| dlclkp_1 | ff_n40C_1v95 | hold_rising/fall_constraint | 6 x 7 | 3 + 4 | 104 | 0.46 |
| dlclkp_1 | ff_n40C_1v95 | min_pulse_width/rise_constraint | 11 x 1 | 8 + 0 | 42 | 0.42 |
| dlclkp_1 | ff_n40C_1v95 | min_pulse_width/fall_constraint | 10 x 1 | 7 + 0 | 41 | 0.42 |
| clkinv_1 | ff_n40C_1v95 | A-Y delay and slew | 11 x 11 | 4 + 4 | 319 | 0.44 |

Bounds: delay and slew 5% or 2 ps at unseen points, constraints 3 ps; searches to 0.25 ps.

Left out of the written libraries:

- sky130_fd_sc_hd__dlclkp_1/ff_n40C_1v95/setup_rising/rise_constraint: left out, constraint off by 3.25 ps at (0.1075, 1261.19190) against 3.00 ps allowed

The run simulated 18,066 transients and took 2,043 from the cache, with 35 bench loads, in 11 min 14 s on 6 workers (64 min of CPU).
