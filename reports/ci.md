# Characterisation run ci-c8fbfcf-2026-12-20-1

Written by `ogrin characterize` (src/characterize/write.rs) into build/runs/RUN/summary.md; reports/ci.md is its copy for the CI flow. Inserted counts are index values added on each axis.

## Delay and slew

The last column is the worst error at points the grid never saw, as a share of its bound.

| cell | corner | arc | type and sense, simulated | index values | inserted | evaluations | worst unseen error (share of bound) |
|---|---|---|---|---|---|---|---|
| dlclkp_1 | tt_025C_1v80 | CLK-GCLK delay and slew | combinational, positive_unate | 9 x 8 | 2 + 1 | 170 | 0.22 |
| clkinv_1 | tt_025C_1v80 | A-Y delay and slew | combinational, negative_unate | 11 x 11 | 4 + 4 | 309 | 0.36 |
| dlclkp_1 | tt_100C_1v80 | CLK-GCLK delay and slew | combinational, positive_unate | 8 x 7 | 1 + 0 | 120 | 0.48 |
| clkinv_1 | tt_100C_1v80 | A-Y delay and slew | combinational, negative_unate | 11 x 11 | 4 + 4 | 325 | 0.39 |
| dlclkp_1 | ff_n40C_1v95 | CLK-GCLK delay and slew | combinational, positive_unate | 11 x 10 | 4 + 3 | 278 | 0.30 |
| clkinv_1 | ff_n40C_1v95 | A-Y delay and slew | combinational, negative_unate | 11 x 11 | 4 + 4 | 319 | 0.44 |
| dlxtp_1 | tt_025C_1v80 | D-Q delay and slew | combinational, positive_unate | 7 x 7 | 0 + 0 | 95 | 0.24 |
| dlxtp_1 | tt_025C_1v80 | GATE-Q delay and slew | rising_edge, non_unate | 7 x 7 | 0 + 0 | 95 | 0.41 |
| dlxbn_2 | tt_025C_1v80 | D-Q delay and slew | combinational, positive_unate | 7 x 7 | 0 + 0 | 95 | 0.24 |
| dlxbn_2 | tt_025C_1v80 | D-Q_N delay and slew | combinational, negative_unate | 7 x 7 | 0 + 0 | 95 | 0.23 |
| dlxbn_2 | tt_025C_1v80 | GATE_N-Q delay and slew | falling_edge, non_unate | 7 x 7 | 0 + 0 | 95 | 0.28 |
| dlxbn_2 | tt_025C_1v80 | GATE_N-Q_N delay and slew | falling_edge, non_unate | 7 x 7 | 0 + 0 | 95 | 0.23 |

## Constraints

Every cell of the final grid holds one check point drawn inside it, and every interval of the first and last row and column its midpoint. A check point holds when the pass test passes at the interpolated value plus the bound and fails at it less the bound; one that does not is searched in full, and the worst error of those is given with its point. Searches and transients a search count every full search of the table, the grid's own included; two-point transients are those of the check points and of the refinement's cell centres.

| cell | corner | table | index values | inserted | check points | searched in full | worst error found | searches | transients a search | two-point transients |
|---|---|---|---|---|---|---|---|---|---|---|
| dlclkp_1 | tt_025C_1v80 | setup_rising/rise_constraint | 7 x 7 | 4 + 4 | 60 | 0 | within 3 ps | 49 | 7.8 | 397 |
| dlclkp_1 | tt_025C_1v80 | setup_rising/fall_constraint | 7 x 6 | 4 + 3 | 52 | 0 | within 3 ps | 42 | 9.3 | 310 |
| dlclkp_1 | tt_025C_1v80 | hold_rising/rise_constraint | 7 x 7 | 4 + 4 | 60 | 0 | within 3 ps | 49 | 8.7 | 374 |
| dlclkp_1 | tt_025C_1v80 | hold_rising/fall_constraint | 6 x 6 | 3 + 3 | 45 | 0 | within 3 ps | 36 | 9.9 | 244 |
| dlclkp_1 | tt_025C_1v80 | min_pulse_width/rise_constraint | 8 x 1 | 5 + 0 | 14 | 0 | within 3 ps | 8 | 9.5 | 52 |
| dlclkp_1 | tt_025C_1v80 | min_pulse_width/fall_constraint | 5 x 1 | 2 + 0 | 8 | 0 | within 3 ps | 10 | 10.5 | 51 |
| dlclkp_1 | tt_100C_1v80 | setup_rising/rise_constraint | 6 x 6 | 3 + 3 | 45 | 0 | within 3 ps | 36 | 8.2 | 315 |
| dlclkp_1 | tt_100C_1v80 | setup_rising/fall_constraint | 7 x 5 | 4 + 2 | 44 | 0 | within 3 ps | 35 | 9.5 | 270 |
| dlclkp_1 | tt_100C_1v80 | hold_rising/rise_constraint | 7 x 6 | 4 + 3 | 52 | 0 | within 3 ps | 42 | 9.0 | 322 |
| dlclkp_1 | tt_100C_1v80 | hold_rising/fall_constraint | 6 x 5 | 3 + 2 | 38 | 0 | within 3 ps | 30 | 10.2 | 196 |
| dlclkp_1 | tt_100C_1v80 | min_pulse_width/rise_constraint | 7 x 1 | 4 + 0 | 12 | 0 | within 3 ps | 7 | 11.6 | 44 |
| dlclkp_1 | tt_100C_1v80 | min_pulse_width/fall_constraint | 5 x 1 | 2 + 0 | 8 | 0 | within 3 ps | 10 | 11.5 | 53 |
| dlclkp_1 | ff_n40C_1v95 | setup_rising/rise_constraint | 8 x 6 | 5 + 3 | 59 | 0 | within 3 ps | 48 | 8.2 | 412 |
| dlclkp_1 | ff_n40C_1v95 | setup_rising/fall_constraint | 7 x 5 | 4 + 2 | 44 | 0 | within 3 ps | 35 | 9.3 | 270 |
| dlclkp_1 | ff_n40C_1v95 | hold_rising/rise_constraint | 6 x 6 | 3 + 3 | 45 | 0 | within 3 ps | 36 | 9.3 | 279 |
| dlclkp_1 | ff_n40C_1v95 | hold_rising/fall_constraint | 6 x 6 | 3 + 3 | 45 | 0 | within 3 ps | 36 | 9.6 | 252 |
| dlclkp_1 | ff_n40C_1v95 | min_pulse_width/rise_constraint | 9 x 1 | 6 + 0 | 16 | 0 | within 3 ps | 9 | 10.2 | 66 |
| dlclkp_1 | ff_n40C_1v95 | min_pulse_width/fall_constraint | 5 x 1 | 2 + 0 | 8 | 0 | within 3 ps | 10 | 12.7 | 61 |
| dlxtp_1 | tt_025C_1v80 | setup_falling/rise_constraint | 6 x 7 | 3 + 4 | 52 | 0 | within 3 ps | 42 | 9.2 | 327 |
| dlxtp_1 | tt_025C_1v80 | setup_falling/fall_constraint | 7 x 6 | 4 + 3 | 52 | 0 | within 3 ps | 42 | 10.9 | 309 |
| dlxtp_1 | tt_025C_1v80 | hold_falling/rise_constraint | 6 x 7 | 3 + 4 | 52 | 0 | within 3 ps | 42 | 9.5 | 330 |
| dlxtp_1 | tt_025C_1v80 | hold_falling/fall_constraint | 8 x 7 | 5 + 4 | 68 | 0 | within 3 ps | 56 | 9.5 | 405 |
| dlxtp_1 | tt_025C_1v80 | min_pulse_width/rise_constraint | 8 x 1 | 5 + 0 | 14 | 0 | within 3 ps | 16 | 12.2 | 91 |
| dlxbn_2 | tt_025C_1v80 | setup_rising/rise_constraint | 8 x 7 | 5 + 4 | 68 | 0 | within 3 ps | 56 | 10.1 | 416 |
| dlxbn_2 | tt_025C_1v80 | setup_rising/fall_constraint | 8 x 6 | 5 + 3 | 59 | 0 | within 3 ps | 48 | 9.4 | 387 |
| dlxbn_2 | tt_025C_1v80 | hold_rising/rise_constraint | 7 x 7 | 4 + 4 | 60 | 0 | within 3 ps | 49 | 9.4 | 363 |
| dlxbn_2 | tt_025C_1v80 | hold_rising/fall_constraint | 6 x 6 | 3 + 3 | 45 | 0 | within 3 ps | 36 | 9.9 | 299 |
| dlxbn_2 | tt_025C_1v80 | min_pulse_width/fall_constraint | 10 x 1 | 7 + 0 | 18 | 0 | within 3 ps | 20 | 12.1 | 143 |

Bounds: delay and slew 5% or 2 ps at unseen points, constraints 3 ps; searches to 0.25 ps.

Nothing was left out.

The run simulated 17691 transients and took 2385 from the cache, with 12 bench loads, in 25 min 21 s on 2 workers.
