# Characterisation run ci-33a233d-2026-12-19

Written by `ogrin characterize` (src/characterize/write.rs) into build/runs/RUN/summary.md and copied here. Inserted counts are index values added on each axis; the last column is the worst error at points the grid never saw, as a share of its bound.

| cell | corner | arc | index values | inserted | evaluations | worst unseen error (share of bound) |
|---|---|---|---|---|---|---|
| dlclkp_1 | tt_025C_1v80 | CLK-GCLK delay and slew | 9 x 8 | 2 + 1 | 170 | 0.22 |
| dlclkp_1 | tt_025C_1v80 | setup_rising/rise_constraint | 6 x 6 | 3 + 3 | 108 | 0.42 |
| dlclkp_1 | tt_025C_1v80 | setup_rising/fall_constraint | 6 x 6 | 3 + 3 | 102 | 0.58 |
| dlclkp_1 | tt_025C_1v80 | hold_rising/rise_constraint | 6 x 6 | 3 + 3 | 106 | 0.42 |
| dlclkp_1 | tt_025C_1v80 | hold_rising/fall_constraint | 6 x 6 | 3 + 3 | 100 | 0.67 |
| dlclkp_1 | tt_025C_1v80 | min_pulse_width/rise_constraint | 9 x 1 | 6 + 0 | 34 | 0.50 |
| dlclkp_1 | tt_025C_1v80 | min_pulse_width/fall_constraint | 6 x 1 | 3 + 0 | 21 | 4.17 |
| clkinv_1 | tt_025C_1v80 | A-Y delay and slew | 11 x 11 | 4 + 4 | 309 | 0.36 |
| dlclkp_1 | tt_100C_1v80 | CLK-GCLK delay and slew | 8 x 7 | 1 + 0 | 120 | 0.48 |
| dlclkp_1 | tt_100C_1v80 | setup_rising/rise_constraint | 6 x 6 | 3 + 3 | 122 | 0.50 |
| dlclkp_1 | tt_100C_1v80 | setup_rising/fall_constraint | 6 x 6 | 3 + 3 | 100 | 0.50 |
| dlclkp_1 | tt_100C_1v80 | hold_rising/rise_constraint | 6 x 6 | 3 + 3 | 106 | 0.50 |
| dlclkp_1 | tt_100C_1v80 | hold_rising/fall_constraint | 6 x 6 | 3 + 3 | 106 | 0.67 |
| dlclkp_1 | tt_100C_1v80 | min_pulse_width/rise_constraint | 9 x 1 | 6 + 0 | 33 | 0.33 |
| dlclkp_1 | tt_100C_1v80 | min_pulse_width/fall_constraint | 5 x 1 | 2 + 0 | 17 | 2.25 |
| clkinv_1 | tt_100C_1v80 | A-Y delay and slew | 11 x 11 | 4 + 4 | 325 | 0.39 |
| dlclkp_1 | ff_n40C_1v95 | CLK-GCLK delay and slew | 11 x 10 | 4 + 3 | 278 | 0.30 |
| dlclkp_1 | ff_n40C_1v95 | setup_rising/rise_constraint | 6 x 6 | 3 + 3 | 120 | 1.08 |
| dlclkp_1 | ff_n40C_1v95 | setup_rising/fall_constraint | 6 x 6 | 3 + 3 | 106 | 0.42 |
| dlclkp_1 | ff_n40C_1v95 | hold_rising/rise_constraint | 6 x 6 | 3 + 3 | 108 | 0.50 |
| dlclkp_1 | ff_n40C_1v95 | hold_rising/fall_constraint | 6 x 6 | 3 + 3 | 92 | 0.42 |
| dlclkp_1 | ff_n40C_1v95 | min_pulse_width/rise_constraint | 9 x 1 | 6 + 0 | 36 | 1.00 |
| dlclkp_1 | ff_n40C_1v95 | min_pulse_width/fall_constraint | 6 x 1 | 3 + 0 | 21 | 1.50 |
| clkinv_1 | ff_n40C_1v95 | A-Y delay and slew | 11 x 11 | 4 + 4 | 319 | 0.44 |

Bounds: delay and slew 5% or 2 ps at unseen points, constraints 3 ps; searches to 0.25 ps.

Left out of the written libraries:

- sky130_fd_sc_hd__dlclkp_1/tt_025C_1v80/min_pulse_width/fall_constraint: left out, constraint off by 12.50 ps at (0.1075, 10.00000) against 3.00 ps allowed
- sky130_fd_sc_hd__dlclkp_1/tt_100C_1v80/min_pulse_width/fall_constraint: left out, constraint off by 6.75 ps at (0.1075, 10.00000) against 3.00 ps allowed
- sky130_fd_sc_hd__dlclkp_1/ff_n40C_1v95/min_pulse_width/rise_constraint: left out, constraint off by -3.00 ps at (0.1075, 10.00000) against 3.00 ps allowed
- sky130_fd_sc_hd__dlclkp_1/ff_n40C_1v95/min_pulse_width/fall_constraint: left out, constraint off by 4.50 ps at (0.1075, 10.00000) against 3.00 ps allowed
- sky130_fd_sc_hd__dlclkp_1/ff_n40C_1v95/setup_rising/rise_constraint: left out, constraint off by 3.25 ps at (0.1075, 1261.19190) against 3.00 ps allowed

The run took 7 min 56 s on 8 workers (57 min of CPU): 14,332 transients simulated, 1,596 taken from the cache, 55 bench loads.
