# Characterisation run ci-035d356-2026-12-20-1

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

Every cell of the final grid holds one check point drawn inside it, and every interval of the first and last row and column its midpoint. A check point holds when the pass test passes at the interpolated value plus the bound and fails at it less the bound; one that does not is searched in full, and the worst error of those is given with its point. Searches and transients a search count every full search of the table, the grid's own included, and a search's transients include the tests of an entry's further states at the worst value found. Two-point transients are those of the check points of every grid the refinement passed through and of the edge midpoints that chose an axis; reference transients are the ample-margin and wide-pulse runs.

| cell | corner | table | index values | inserted | check points | searched in full | worst error found | searches | transients a search | two-point transients | reference transients |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dlclkp_1 | tt_025C_1v80 | setup_rising/rise_constraint | 7 x 7 | 4 + 4 | 60 | 0 | within 3 ps | 49 | 5.0 | 144 | 19 |
| dlclkp_1 | tt_025C_1v80 | setup_rising/fall_constraint | 7 x 6 | 4 + 3 | 52 | 0 | within 3 ps | 42 | 6.0 | 127 | 0 |
| dlclkp_1 | tt_025C_1v80 | hold_rising/rise_constraint | 7 x 7 | 4 + 4 | 60 | 0 | within 3 ps | 49 | 6.3 | 145 | 0 |
| dlclkp_1 | tt_025C_1v80 | hold_rising/fall_constraint | 6 x 6 | 3 + 3 | 45 | 0 | within 3 ps | 36 | 6.9 | 109 | 16 |
| dlclkp_1 | tt_025C_1v80 | min_pulse_width/rise_constraint | 8 x 1 | 5 + 0 | 14 | 0 | within 3 ps | 8 | 8.2 | 33 | 22 |
| dlclkp_1 | tt_025C_1v80 | min_pulse_width/fall_constraint | 5 x 1 | 2 + 0 | 8 | 0 | within 3 ps | 9 | 8.3 | 33 | 26 |
| dlclkp_1 | tt_100C_1v80 | setup_rising/rise_constraint | 6 x 6 | 3 + 3 | 45 | 0 | within 3 ps | 36 | 5.5 | 108 | 16 |
| dlclkp_1 | tt_100C_1v80 | setup_rising/fall_constraint | 7 x 5 | 4 + 2 | 44 | 0 | within 3 ps | 35 | 6.3 | 108 | 0 |
| dlclkp_1 | tt_100C_1v80 | hold_rising/rise_constraint | 7 x 6 | 4 + 3 | 52 | 0 | within 3 ps | 42 | 6.5 | 125 | 0 |
| dlclkp_1 | tt_100C_1v80 | hold_rising/fall_constraint | 6 x 5 | 3 + 2 | 38 | 0 | within 3 ps | 30 | 7.0 | 91 | 16 |
| dlclkp_1 | tt_100C_1v80 | min_pulse_width/rise_constraint | 7 x 1 | 4 + 0 | 12 | 0 | within 3 ps | 7 | 7.7 | 28 | 19 |
| dlclkp_1 | tt_100C_1v80 | min_pulse_width/fall_constraint | 5 x 1 | 2 + 0 | 8 | 0 | within 3 ps | 9 | 10.1 | 34 | 26 |
| dlclkp_1 | ff_n40C_1v95 | setup_rising/rise_constraint | 8 x 6 | 5 + 3 | 59 | 0 | within 3 ps | 48 | 4.9 | 144 | 22 |
| dlclkp_1 | ff_n40C_1v95 | setup_rising/fall_constraint | 7 x 5 | 4 + 2 | 44 | 0 | within 3 ps | 35 | 6.3 | 108 | 0 |
| dlclkp_1 | ff_n40C_1v95 | hold_rising/rise_constraint | 6 x 6 | 3 + 3 | 45 | 0 | within 3 ps | 36 | 7.1 | 109 | 0 |
| dlclkp_1 | ff_n40C_1v95 | hold_rising/fall_constraint | 6 x 6 | 3 + 3 | 45 | 0 | within 3 ps | 36 | 6.9 | 110 | 16 |
| dlclkp_1 | ff_n40C_1v95 | min_pulse_width/rise_constraint | 9 x 1 | 6 + 0 | 16 | 0 | within 3 ps | 9 | 7.1 | 41 | 25 |
| dlclkp_1 | ff_n40C_1v95 | min_pulse_width/fall_constraint | 5 x 1 | 2 + 0 | 8 | 0 | within 3 ps | 9 | 14.1 | 39 | 26 |
| dlxtp_1 | tt_025C_1v80 | setup_falling/rise_constraint | 6 x 7 | 3 + 4 | 52 | 0 | within 3 ps | 42 | 5.6 | 125 | 19 |
| dlxtp_1 | tt_025C_1v80 | setup_falling/fall_constraint | 7 x 6 | 4 + 3 | 52 | 0 | within 3 ps | 42 | 6.1 | 126 | 16 |
| dlxtp_1 | tt_025C_1v80 | hold_falling/rise_constraint | 6 x 7 | 3 + 4 | 52 | 0 | within 3 ps | 42 | 5.2 | 126 | 0 |
| dlxtp_1 | tt_025C_1v80 | hold_falling/fall_constraint | 7 x 6 | 4 + 3 | 52 | 0 | within 3 ps | 42 | 5.7 | 124 | 0 |
| dlxtp_1 | tt_025C_1v80 | min_pulse_width/rise_constraint | 8 x 1 | 5 + 0 | 14 | 0 | within 3 ps | 8 | 8.9 | 56 | 44 |
| dlxbn_2 | tt_025C_1v80 | setup_rising/rise_constraint | 8 x 7 | 5 + 4 | 68 | 0 | within 3 ps | 56 | 4.8 | 164 | 19 |
| dlxbn_2 | tt_025C_1v80 | setup_rising/fall_constraint | 8 x 6 | 5 + 3 | 59 | 0 | within 3 ps | 48 | 5.9 | 144 | 16 |
| dlxbn_2 | tt_025C_1v80 | hold_rising/rise_constraint | 7 x 7 | 4 + 4 | 60 | 0 | within 3 ps | 49 | 5.0 | 144 | 0 |
| dlxbn_2 | tt_025C_1v80 | hold_rising/fall_constraint | 6 x 6 | 3 + 3 | 45 | 0 | within 3 ps | 36 | 5.6 | 108 | 0 |
| dlxbn_2 | tt_025C_1v80 | min_pulse_width/fall_constraint | 10 x 1 | 7 + 0 | 18 | 0 | within 3 ps | 16 | 11.7 | 88 | 56 |

Bounds: delay and slew 5% or 2 ps at unseen points, constraints 3 ps; searches to 0.25 ps.

Nothing was left out.

The run simulated 11596 transients and took 279 from the cache, with 12 bench loads, in 20 min 26 s on 2 workers.
