# Transient study, run ci-33a233d-2026-12-19 at tt_025C_1v80

Largest move of any delay or slew from each rung to the next, as a share of 0.5% or 0.2 ps.

| cell | state | slew (ps) | load (fF) | rung 0 to 1 | rung 1 to 2 | rung 2 to 3 |
|---|---|---|---|---|---|---|
| dlclkp_1 | enable held | 10.0 | 0.50 | 3.74 | 0.52 | 0.10 |
| dlclkp_1 | enable held | 10.0 | 152.90 | 0.09 | 0.06 | 0.02 |
| dlclkp_1 | enable held | 1500.0 | 0.50 | 9.19 | 1.41 | 0.26 |
| dlclkp_1 | enable held | 1500.0 | 152.90 | 1.08 | 0.31 | 0.08 |
| dlclkp_1 | enable falls while the clock is high | 10.0 | 0.50 | 3.74 | 0.52 | 0.10 |
| dlclkp_1 | enable falls while the clock is high | 10.0 | 152.90 | 0.08 | 0.06 | 0.02 |
| dlclkp_1 | enable falls while the clock is high | 1500.0 | 0.50 | 8.36 | 1.38 | 0.25 |
| dlclkp_1 | enable falls while the clock is high | 1500.0 | 152.90 | 0.03 | 0.05 | 0.02 |
| clkinv_1 | A | 10.0 | 0.50 | 0.94 | 0.16 | 0.04 |
| clkinv_1 | A | 10.0 | 190.44 | 0.04 | 0.01 | 0.02 |
| clkinv_1 | A | 1500.0 | 0.50 | 8.50 | 1.45 | 0.42 |
| clkinv_1 | A | 1500.0 | 190.44 | 1.61 | 0.50 | 0.12 |

| rung | reltol | largest step (shortest ramps) |
|---|---|---|
| 0 | 1e-4 | 0.5 |
| 1 | 1e-5 | 0.25 |
| 2 | 1e-6 | 0.125 |
| 3 | 1e-7 | 0.0625 |

Chosen: rung 2 (reltol 1e-6, largest step 0.125 ramps, at least 20 ps).
0 transients simulated, 48 from the cache.

