# Sign-off outside CI

signoff/ogrin-full.toml signs off the library `ogrin` (dlclkp_1 and clkinv_1) at the CI corners and at
ss_100C_1v60. Every file it read was written at commit c8fbfcf, so the record names one commit.

| corner | written by | kit median, delay and slew | left out |
|---|---|---|---|
| tt_025C_1v80 | ci-c8fbfcf-2026-12-20-1 | 11.8% | nothing |
| tt_100C_1v80 | ci-c8fbfcf-2026-12-20-1 | 11.2% | nothing |
| ff_n40C_1v95 | ci-c8fbfcf-2026-12-20-1 | 11.6% | nothing |
| ss_100C_1v60 | full-c8fbfcf-2026-12-20-1 | 20.7% | six dlclkp_1 constraint tables |

`signoff run signoff/ogrin-full.toml` ended in SIGNOFF PASS, with lock, liberty, logic, arcs and
reference passing and no fault listed for this configuration. The kit medians are the figures
kit_median_error_CORNER_plain_pct of build/signoff/ogrin_full/report.json, against the 25% bound for
plain netlists.

The six tables left out at ss_100C_1v60 miss the between-grid check with the index values each axis
may gain spent, as signoff/pending lists them:

| table | worst error | at |
|---|---|---|
| setup_rising, rise_constraint | +18.52 ps | CLK slew 165.62 ps, GATE slew 10 ps |
| setup_rising, fall_constraint | +23.88 ps | CLK slew 321.25 ps, GATE slew 5000 ps |
| hold_rising, rise_constraint | +14.50 ps | CLK slew 546.88 ps, GATE slew 278.97 ps |
| hold_rising, fall_constraint | -15.50 ps | CLK slew 321.25 ps, GATE slew 10 ps |
| min_pulse_width, rise_constraint | -8.25 ps | CLK slew 165.62 ps |
| min_pulse_width, fall_constraint | +24.75 ps | CLK slew 165.62 ps |

The ss_100C_1v60 library was rebuilt from the result cache with
`ogrin characterize --flow flows/full.toml --corner ss_100C_1v60 --cell dlclkp_1,clkinv_1`, after the
writer gained the load and slew limits; its tables are those the same measurement code gave in run
full-8bab631-2026-12-20-1, which simulated 6,669 transients and took 1,145 from the cache in 6 min 10 s
on 4 workers.
