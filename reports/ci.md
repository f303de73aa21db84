# Characterisation run ci-d801973-2026-12-22-1

Written by `ogrin characterize` (src/characterize/write.rs) into build/runs/RUN/summary.md; reports/ci.md is its copy for the CI flow. Inserted counts are index values added on each axis.

## Settling allowance

Each plan leaves an input edge, from the start of its ramp, the whole ramp, five times the cell's intrinsic response and 1.5 times its response to load before the next edge; the response is measured at the smallest and the largest point of the cell's delay grids.

| cell | corner | allowance |
|---|---|---|
| dlclkp_1 | tt_025C_1v80 | ramp + 5 x 68.1 ps + 1.5 x 17.473 ps/fF x load, from 85.2 ps at slew 10.0 ps and 0.0005 pF (CLK-GCLK state 'enable held') and 3989.7 ps at slew 1500.0 ps and 0.1529 pF (CLK-GCLK state 'enable falls while the clock is high') |
| clkinv_1 | tt_025C_1v80 | ramp + 5 x 15.3 ps + 1.5 x 13.672 ps/fF x load, from 30.5 ps at slew 10.0 ps and 0.0005 pF (A-Y state 'A') and 3868.9 ps at slew 1500.0 ps and 0.1904 pF (A-Y state 'A') |
| dlclkp_1 | tt_100C_1v80 | ramp + 5 x 72.4 ps + 1.5 x 16.343 ps/fF x load, from 88.9 ps at slew 10.0 ps and 0.0005 pF (CLK-GCLK state 'enable held') and 3956.0 ps at slew 1500.0 ps and 0.1611 pF (CLK-GCLK state 'enable held') |
| clkinv_1 | tt_100C_1v80 | ramp + 5 x 16.4 ps + 1.5 x 15.180 ps/fF x load, from 32.3 ps at slew 10.0 ps and 0.0005 pF (A-Y state 'A') and 3837.5 ps at slew 1500.0 ps and 0.1694 pF (A-Y state 'A') |
| dlclkp_1 | ff_n40C_1v95 | ramp + 5 x 47.7 ps + 1.5 x 15.233 ps/fF x load, from 63.7 ps at slew 10.0 ps and 0.0005 pF (CLK-GCLK state 'enable held') and 4352.1 ps at slew 1500.0 ps and 0.2005 pF (CLK-GCLK state 'enable held') |
| clkinv_1 | ff_n40C_1v95 | ramp + 5 x 13.2 ps + 1.5 x 10.644 ps/fF x load, from 26.9 ps at slew 10.0 ps and 0.0005 pF (A-Y state 'A') and 4274.6 ps at slew 1500.0 ps and 0.2829 pF (A-Y state 'A') |
| dlxtp_1 | tt_025C_1v80 | ramp + 5 x 216.5 ps + 1.5 x 17.117 ps/fF x load, from 233.4 ps at slew 10.0 ps and 0.0005 pF (D-Q state 'latch open') and 4209.0 ps at slew 1500.0 ps and 0.1602 pF (GATE-Q state 'D high while closed') |
| dlxbn_2 | tt_025C_1v80 | ramp + 5 x 328.7 ps + 1.5 x 9.294 ps/fF x load, from 341.7 ps at slew 10.0 ps and 0.0005 pF (GATE_N-Q_N state 'D high while closed') and 4488.8 ps at slew 1500.0 ps and 0.3131 pF (GATE_N-Q_N state 'D low while closed') |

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

Every cell of the final grid holds two check points, its quarter points on its diagonal, and every interval of the first and last row and column, or of a table's one column, its two quarter points. A check point holds when the pass test passes at the interpolated value plus the probe share of the bound and fails at it less that share; one that does not is searched in full and judged against that share, and the worst error of those is given with its point. Searches and transients a search count every full search of the table, the grid's own included, and a search's transients include the tests of an entry's further states at the worst value found. Two-point transients are those of the check points of every grid the refinement passed through and of the edge quarter points that chose an axis; reference transients are the ample-margin and wide-pulse runs.

An entry of several states searches first the state that was worst at the nearest entry found before it on log slew axes, and the first state where there is none. Entries searched in parallel take it only from what was found before their batch or earlier on their own line, so a run repeats. Each further state is run once at the worst value so far. It is settled by that transient where it passes, and searched in full where it fails. The last two columns count these further states, so they add up to the entries searched times one less than the states, and the searches less the further searches are the entries searched.

| cell | corner | table | index values | inserted | check points | searched in full | worst error found | searches | transients a search | two-point transients | reference transients | further states searched in full | further states settled by one transient |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dlclkp_1 | tt_025C_1v80 | GATE/setup_rising/rise_constraint | 10 x 8 | 7 + 5 | 190 | 0 | within 3 ps | 80 | 4.4 | 459 | 39 | 0 | 0 |
| dlclkp_1 | tt_025C_1v80 | GATE/setup_rising/fall_constraint | 9 x 7 | 6 + 4 | 152 | 0 | within 3 ps | 63 | 5.3 | 370 | 0 | 0 | 0 |
| dlclkp_1 | tt_025C_1v80 | GATE/hold_rising/rise_constraint | 8 x 8 | 5 + 5 | 154 | 0 | within 3 ps | 64 | 5.7 | 370 | 0 | 0 | 0 |
| dlclkp_1 | tt_025C_1v80 | GATE/hold_rising/fall_constraint | 7 x 7 | 4 + 4 | 120 | 0 | within 3 ps | 49 | 6.3 | 288 | 25 | 0 | 0 |
| dlclkp_1 | tt_025C_1v80 | CLK/min_pulse_width/rise_constraint | 9 x 1 | 6 + 0 | 16 | 0 | within 3 ps | 9 | 7.8 | 44 | 35 | 0 | 0 |
| dlclkp_1 | tt_025C_1v80 | CLK/min_pulse_width/fall_constraint | 8 x 1 | 5 + 0 | 14 | 0 | within 3 ps | 10 | 9.7 | 78 | 58 | 2 | 6 |
| dlclkp_1 | tt_100C_1v80 | GATE/setup_rising/rise_constraint | 7 x 7 | 4 + 4 | 120 | 0 | within 3 ps | 49 | 4.8 | 288 | 25 | 0 | 0 |
| dlclkp_1 | tt_100C_1v80 | GATE/setup_rising/fall_constraint | 8 x 6 | 5 + 3 | 118 | 0 | within 3 ps | 48 | 5.5 | 288 | 0 | 0 | 0 |
| dlclkp_1 | tt_100C_1v80 | GATE/hold_rising/rise_constraint | 8 x 9 | 5 + 6 | 172 | 0 | within 3 ps | 72 | 5.3 | 417 | 0 | 0 | 0 |
| dlclkp_1 | tt_100C_1v80 | GATE/hold_rising/fall_constraint | 7 x 8 | 4 + 5 | 136 | 0 | within 3 ps | 56 | 5.5 | 331 | 25 | 0 | 0 |
| dlclkp_1 | tt_100C_1v80 | CLK/min_pulse_width/rise_constraint | 9 x 1 | 6 + 0 | 16 | 0 | within 3 ps | 9 | 7.4 | 45 | 35 | 0 | 0 |
| dlclkp_1 | tt_100C_1v80 | CLK/min_pulse_width/fall_constraint | 8 x 1 | 5 + 0 | 14 | 0 | within 3 ps | 10 | 9.7 | 81 | 58 | 2 | 6 |
| dlclkp_1 | ff_n40C_1v95 | GATE/setup_rising/rise_constraint | 11 x 7 | 8 + 4 | 184 | 0 | within 3 ps | 77 | 4.2 | 448 | 42 | 0 | 0 |
| dlclkp_1 | ff_n40C_1v95 | GATE/setup_rising/fall_constraint | 8 x 7 | 5 + 4 | 136 | 0 | within 3 ps | 56 | 5.3 | 362 | 0 | 0 | 0 |
| dlclkp_1 | ff_n40C_1v95 | GATE/hold_rising/rise_constraint | 8 x 8 | 5 + 5 | 154 | 0 | within 3 ps | 64 | 5.5 | 372 | 0 | 0 | 0 |
| dlclkp_1 | ff_n40C_1v95 | GATE/hold_rising/fall_constraint | 6 x 7 | 3 + 4 | 104 | 0 | within 3 ps | 42 | 6.5 | 255 | 21 | 0 | 0 |
| dlclkp_1 | ff_n40C_1v95 | CLK/min_pulse_width/rise_constraint | 11 x 1 | 8 + 0 | 20 | 0 | within 3 ps | 11 | 6.5 | 65 | 42 | 0 | 0 |
| dlclkp_1 | ff_n40C_1v95 | CLK/min_pulse_width/fall_constraint | 8 x 1 | 5 + 0 | 14 | 0 | within 3 ps | 10 | 10.8 | 89 | 60 | 2 | 6 |
| dlxtp_1 | tt_025C_1v80 | D/setup_falling/rise_constraint | 7 x 8 | 4 + 5 | 136 | 0 | within 3 ps | 56 | 5.2 | 327 | 29 | 0 | 0 |
| dlxtp_1 | tt_025C_1v80 | D/setup_falling/fall_constraint | 9 x 8 | 6 + 5 | 172 | 0 | within 3 ps | 72 | 5.0 | 471 | 30 | 0 | 0 |
| dlxtp_1 | tt_025C_1v80 | D/hold_falling/rise_constraint | 7 x 8 | 4 + 5 | 136 | 0 | within 3 ps | 56 | 4.9 | 331 | 0 | 0 | 0 |
| dlxtp_1 | tt_025C_1v80 | D/hold_falling/fall_constraint | 10 x 11 | 7 + 8 | 256 | 0 | within 3 ps | 110 | 4.2 | 739 | 0 | 0 | 0 |
| dlxtp_1 | tt_025C_1v80 | GATE/min_pulse_width/rise_constraint | 10 x 1 | 7 + 0 | 18 | 0 | within 3 ps | 10 | 8.8 | 89 | 73 | 0 | 10 |
| dlxbn_2 | tt_025C_1v80 | D/setup_rising/rise_constraint | 9 x 8 | 6 + 5 | 172 | 0 | within 3 ps | 72 | 4.6 | 414 | 29 | 0 | 0 |
| dlxbn_2 | tt_025C_1v80 | D/setup_rising/fall_constraint | 9 x 7 | 6 + 4 | 152 | 0 | within 3 ps | 63 | 5.4 | 370 | 25 | 0 | 0 |
| dlxbn_2 | tt_025C_1v80 | D/hold_rising/rise_constraint | 9 x 8 | 6 + 5 | 172 | 0 | within 3 ps | 72 | 4.5 | 411 | 0 | 0 | 0 |
| dlxbn_2 | tt_025C_1v80 | D/hold_rising/fall_constraint | 8 x 8 | 5 + 5 | 154 | 0 | within 3 ps | 64 | 4.9 | 369 | 0 | 0 | 0 |
| dlxbn_2 | tt_025C_1v80 | GATE_N/min_pulse_width/fall_constraint | 11 x 1 | 8 + 0 | 20 | 0 | within 3 ps | 14 | 8.7 | 124 | 88 | 3 | 8 |

Bounds: delay and slew 5% or 2 ps at unseen points, constraints 3 ps, 1.5 ps at their quarter points; searches to 0.25 ps.

Nothing was left out.

The run simulated 19013 transients and took 305 from the cache, with 12 bench loads, in 26 min 59 s on 2 workers.
Its 19318 transients stand against the count's estimate of 5377 before insertion and 82639 with the most insertions, made at the default costs, 11 transients a constraint search and 2 a check point, since no run of flow ci measured them.
