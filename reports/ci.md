# Characterisation run ci-b886cd8-2026-12-21-1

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

Every cell of the final grid holds two check points, one drawn inside it and its centre, and every interval of the first and last row and column its midpoint. A check point holds when the pass test passes at the interpolated value plus the bound and fails at it less the bound; one that does not is searched in full, and the worst error of those is given with its point. Searches and transients a search count every full search of the table, the grid's own included, and a search's transients include the tests of an entry's further states at the worst value found. Two-point transients are those of the check points of every grid the refinement passed through and of the edge midpoints that chose an axis; reference transients are the ample-margin and wide-pulse runs.

An entry of several states searches first the state that was worst at the nearest entry found before it on log slew axes, and the first state where there is none. Entries searched in parallel take it only from what was found before their batch or earlier on their own line, so a run repeats. Each further state is run once at the worst value so far. It is settled by that transient where it passes, and searched in full where it fails. The last two columns count these further states, so they add up to the entries searched times one less than the states, and the searches less the further searches are the entries searched.

| cell | corner | table | index values | inserted | check points | searched in full | worst error found | searches | transients a search | two-point transients | reference transients | further states searched in full | further states settled by one transient |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dlclkp_1 | tt_025C_1v80 | GATE/setup_rising/rise_constraint | 7 x 7 | 4 + 4 | 96 | 0 | within 3 ps | 49 | 5.2 | 216 | 19 | 0 | 0 |
| dlclkp_1 | tt_025C_1v80 | GATE/setup_rising/fall_constraint | 7 x 6 | 4 + 3 | 82 | 0 | within 3 ps | 42 | 6.0 | 187 | 0 | 0 | 0 |
| dlclkp_1 | tt_025C_1v80 | GATE/hold_rising/rise_constraint | 7 x 7 | 4 + 4 | 96 | 0 | within 3 ps | 49 | 6.3 | 217 | 0 | 0 | 0 |
| dlclkp_1 | tt_025C_1v80 | GATE/hold_rising/fall_constraint | 6 x 6 | 3 + 3 | 70 | 0 | within 3 ps | 36 | 6.9 | 159 | 16 | 0 | 0 |
| dlclkp_1 | tt_025C_1v80 | CLK/min_pulse_width/rise_constraint | 8 x 1 | 5 + 0 | 14 | 0 | within 3 ps | 8 | 8.2 | 33 | 22 | 0 | 0 |
| dlclkp_1 | tt_025C_1v80 | CLK/min_pulse_width/fall_constraint | 5 x 1 | 2 + 0 | 8 | 0 | within 3 ps | 6 | 10.2 | 33 | 26 | 1 | 4 |
| dlclkp_1 | tt_100C_1v80 | GATE/setup_rising/rise_constraint | 6 x 6 | 3 + 3 | 70 | 0 | within 3 ps | 36 | 5.5 | 158 | 16 | 0 | 0 |
| dlclkp_1 | tt_100C_1v80 | GATE/setup_rising/fall_constraint | 7 x 5 | 4 + 2 | 68 | 0 | within 3 ps | 35 | 6.3 | 156 | 0 | 0 | 0 |
| dlclkp_1 | tt_100C_1v80 | GATE/hold_rising/rise_constraint | 7 x 6 | 4 + 3 | 82 | 0 | within 3 ps | 42 | 6.5 | 185 | 0 | 0 | 0 |
| dlclkp_1 | tt_100C_1v80 | GATE/hold_rising/fall_constraint | 6 x 5 | 3 + 2 | 58 | 0 | within 3 ps | 30 | 7.0 | 131 | 16 | 0 | 0 |
| dlclkp_1 | tt_100C_1v80 | CLK/min_pulse_width/rise_constraint | 7 x 1 | 4 + 0 | 12 | 0 | within 3 ps | 7 | 7.7 | 28 | 19 | 0 | 0 |
| dlclkp_1 | tt_100C_1v80 | CLK/min_pulse_width/fall_constraint | 5 x 1 | 2 + 0 | 8 | 0 | within 3 ps | 6 | 9.7 | 34 | 26 | 1 | 4 |
| dlclkp_1 | ff_n40C_1v95 | GATE/setup_rising/rise_constraint | 8 x 6 | 5 + 3 | 94 | 0 | within 3 ps | 48 | 4.8 | 214 | 22 | 0 | 0 |
| dlclkp_1 | ff_n40C_1v95 | GATE/setup_rising/fall_constraint | 7 x 5 | 4 + 2 | 68 | 0 | within 3 ps | 35 | 6.3 | 156 | 0 | 0 | 0 |
| dlclkp_1 | ff_n40C_1v95 | GATE/hold_rising/rise_constraint | 6 x 6 | 3 + 3 | 70 | 0 | within 3 ps | 36 | 7.1 | 159 | 0 | 0 | 0 |
| dlclkp_1 | ff_n40C_1v95 | GATE/hold_rising/fall_constraint | 6 x 6 | 3 + 3 | 70 | 0 | within 3 ps | 36 | 6.9 | 160 | 16 | 0 | 0 |
| dlclkp_1 | ff_n40C_1v95 | CLK/min_pulse_width/rise_constraint | 9 x 1 | 6 + 0 | 16 | 0 | within 3 ps | 9 | 7.0 | 41 | 25 | 0 | 0 |
| dlclkp_1 | ff_n40C_1v95 | CLK/min_pulse_width/fall_constraint | 5 x 1 | 2 + 0 | 8 | 0 | within 3 ps | 6 | 11.2 | 39 | 26 | 1 | 4 |
| dlxtp_1 | tt_025C_1v80 | D/setup_falling/rise_constraint | 6 x 7 | 3 + 4 | 82 | 0 | within 3 ps | 42 | 5.7 | 185 | 19 | 0 | 0 |
| dlxtp_1 | tt_025C_1v80 | D/setup_falling/fall_constraint | 7 x 6 | 4 + 3 | 82 | 0 | within 3 ps | 42 | 6.1 | 186 | 16 | 0 | 0 |
| dlxtp_1 | tt_025C_1v80 | D/hold_falling/rise_constraint | 6 x 7 | 3 + 4 | 82 | 0 | within 3 ps | 42 | 5.2 | 186 | 0 | 0 | 0 |
| dlxtp_1 | tt_025C_1v80 | D/hold_falling/fall_constraint | 7 x 6 | 4 + 3 | 82 | 0 | within 3 ps | 42 | 5.7 | 184 | 0 | 0 | 0 |
| dlxtp_1 | tt_025C_1v80 | GATE/min_pulse_width/rise_constraint | 8 x 1 | 5 + 0 | 14 | 0 | within 3 ps | 8 | 9.1 | 56 | 44 | 0 | 8 |
| dlxbn_2 | tt_025C_1v80 | D/setup_rising/rise_constraint | 8 x 7 | 5 + 4 | 110 | 0 | within 3 ps | 56 | 4.8 | 248 | 19 | 0 | 0 |
| dlxbn_2 | tt_025C_1v80 | D/setup_rising/fall_constraint | 8 x 6 | 5 + 3 | 94 | 0 | within 3 ps | 48 | 5.8 | 214 | 16 | 0 | 0 |
| dlxbn_2 | tt_025C_1v80 | D/hold_rising/rise_constraint | 7 x 7 | 4 + 4 | 96 | 0 | within 3 ps | 49 | 5.0 | 216 | 0 | 0 | 0 |
| dlxbn_2 | tt_025C_1v80 | D/hold_rising/fall_constraint | 6 x 6 | 3 + 3 | 70 | 0 | within 3 ps | 36 | 5.6 | 158 | 0 | 0 | 0 |
| dlxbn_2 | tt_025C_1v80 | GATE_N/min_pulse_width/fall_constraint | 10 x 1 | 7 + 0 | 18 | 0 | within 3 ps | 13 | 9.0 | 88 | 56 | 3 | 7 |

Bounds: delay and slew 5% or 2 ps at unseen points, constraints 3 ps; searches to 0.25 ps.

Nothing was left out.

The run simulated 12670 transients and took 276 from the cache, with 12 bench loads, in 21 min 11 s on 2 workers.
Its 12946 transients stand against the count's estimate of 5057 before insertion and 55415 with the most insertions, made at the default costs, 11 transients a constraint search and 2 a check point, since no run of flow ci measured them.
