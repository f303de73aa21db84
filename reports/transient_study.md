# Transient study, run ci-667a02f-2026-12-19 at tt_025C_1v80

Written by `ogrin study --corner tt_025C_1v80` (src/characterize/study.rs).

Largest move of any delay or slew from each rung to the next, as a share of 0.5% or 0.2 ps.

| cell | state | slew (ps) | load (fF) | rung 0 to 1 | rung 1 to 2 | rung 2 to 3 | rung 3 to 4 |
|---|---|---|---|---|---|---|---|
| dlclkp_1 | enable held | 10.0 | 0.50 | 3.56 | 0.78 | 0.08 | 0.02 |
| dlclkp_1 | enable held | 10.0 | 152.90 | 0.48 | 0.16 | 0.03 | 0.01 |
| dlclkp_1 | enable held | 1500.0 | 0.50 | 9.19 | 1.41 | 0.26 | 0.05 |
| dlclkp_1 | enable held | 1500.0 | 152.90 | 1.08 | 0.31 | 0.08 | 0.01 |
| dlclkp_1 | enable falls while the clock is high | 10.0 | 0.50 | 3.56 | 0.78 | 0.08 | 0.02 |
| dlclkp_1 | enable falls while the clock is high | 10.0 | 152.90 | 0.48 | 0.16 | 0.02 | 0.01 |
| dlclkp_1 | enable falls while the clock is high | 1500.0 | 0.50 | 9.37 | 1.50 | 0.25 | 0.06 |
| dlclkp_1 | enable falls while the clock is high | 1500.0 | 152.90 | 0.51 | 0.13 | 0.03 | 0.01 |
| clkinv_1 | A | 10.0 | 0.50 | 0.84 | 0.14 | 0.04 | 0.01 |
| clkinv_1 | A | 10.0 | 190.44 | 1.08 | 0.26 | 0.05 | 0.01 |
| clkinv_1 | A | 1500.0 | 0.50 | 7.00 | 1.45 | 0.48 | 0.08 |
| clkinv_1 | A | 1500.0 | 190.44 | 1.27 | 0.50 | 0.12 | 0.02 |

| rung | reltol | largest step (shortest ramps) | at least (ps) |
|---|---|---|---|
| 0 | 1e-4 | 1 | 160 |
| 1 | 1e-5 | 0.5 | 80 |
| 2 | 1e-6 | 0.25 | 40 |
| 3 | 1e-7 | 0.125 | 20 |
| 4 | 1e-8 | 0.0625 | 10 |

Chosen: rung 2 (reltol 1e-6, largest step 0.25 ramps, at least 40 ps).
0 transients simulated, 60 from the cache.

