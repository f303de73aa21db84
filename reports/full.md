# Sign-off outside CI

signoff/ogrin-full.toml signs off the library `ogrin` (dlclkp_1 and clkinv_1) at the CI corners and at
ss_100C_1v60. Every file it read was written at commit 035d356, so the record names one commit.

| corner | written by | kit median, delay and slew | left out |
|---|---|---|---|
| tt_025C_1v80 | ci-035d356-2026-12-20-1 | 11.8% | nothing |
| tt_100C_1v80 | ci-035d356-2026-12-20-1 | 11.2% | nothing |
| ff_n40C_1v95 | ci-035d356-2026-12-20-1 | 11.6% | nothing |
| ss_100C_1v60 | full-035d356-2026-12-20-1 | 20.7% | six dlclkp_1 constraint tables |

`signoff run signoff/ogrin-full.toml` ended in SIGNOFF PASS, with lock, liberty, logic, arcs and
reference passing and no fault listed for this configuration. The kit medians are the figures
kit_median_error_CORNER_plain_pct of build/signoff/ogrin_full/report.json, against the 25% bound for
plain netlists.

The six tables left out at ss_100C_1v60 miss the between-grid check with the index values each axis
may gain spent, as signoff/pending lists them:

| table | worst error | at |
|---|---|---|
| setup_rising, rise_constraint | +18.54 ps | CLK slew 165.62 ps, GATE slew 10 ps |
| setup_rising, fall_constraint | +24.00 ps | CLK slew 242.85 ps, GATE slew 3467.09 ps |
| hold_rising, rise_constraint | +14.50 ps | CLK slew 10 ps, GATE slew 321.25 ps |
| hold_rising, fall_constraint | -15.50 ps | CLK slew 321.25 ps, GATE slew 10 ps |
| min_pulse_width, rise_constraint | -8.00 ps | CLK slew 165.62 ps |
| min_pulse_width, fall_constraint | +24.75 ps | CLK slew 165.62 ps |

The CI corners were rewritten from the result cache of the same commit's CI flow, and ss_100C_1v60 was
characterised with `ogrin characterize --flow flows/full.toml --corner ss_100C_1v60 --cell
dlclkp_1,clkinv_1`, which simulated 4,674 transients and took 227 from the cache in 3 min 9 s on 6
workers. Its constraint searches took 7.4 transients each (2,823 in 379 searches), its check points
1,016 two-point transients and its reference runs 137. The same corner took 6,669 transients with the
method before commit 035d356 (run full-8bab631-2026-12-20-1).
