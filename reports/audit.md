# Shipped Liberty audit

Written by `ogrin audit` (src/audit/report.rs) into build/audit/summary.md from the audit.json of every corner audited so far; each row names the run that made it.

| corner | run | cells audited | verdict |
|---|---|---|---|
| ff_n40C_1v95 | ci-035d356-2026-12-20-2 | sky130_fd_sc_hd__dlclkp_1 | Do not use the shipped sequential tables as they are, since they are optimistic in clock gate delay and slew for setup timing (53 of 196 entries, by up to 453.7 ps or 23.3%), setup (16 of 18 entries, by up to 109.7 ps) and hold (6 of 18 entries, by up to 47.2 ps). 2 pulse-width entries sit at the ramp floor and are listed apart. |
| ss_100C_1v60 | full-035d356-2026-12-20-2 | sky130_fd_sc_hd__dlclkp_1, sky130_fd_sc_hd__dlxtp_1 | Do not use the shipped sequential tables as they are, since they are optimistic in setup (15 of 36 entries, by up to 452.2 ps) and hold (20 of 36 entries, by up to 636.2 ps). 4 pulse-width entries sit at the ramp floor and are listed apart. |
| tt_025C_1v80 | ci-035d356-2026-12-20-2 | sky130_fd_sc_hd__dlclkp_1, sky130_fd_sc_hd__dlxbn_2, sky130_fd_sc_hd__dlxtp_1 | Do not use the shipped sequential tables as they are, since they are optimistic in clock gate delay and slew for setup timing (15 of 196 entries, by up to 118.3 ps or 7.3%), latch transparency delay and slew for setup timing (42 of 588 entries, by up to 198.5 ps or 11.8%), latch enable delay and slew for setup timing (42 of 588 entries, by up to 195.6 ps or 11.6%), setup (24 of 54 entries, by up to 122.9 ps), hold (29 of 54 entries, by up to 134.5 ps) and pulse width (2 of 3 entries, by up to 24.4 ps). 6 pulse-width entries sit at the ramp floor and are listed apart. |
| tt_100C_1v80 | ci-035d356-2026-12-20-2 | sky130_fd_sc_hd__dlclkp_1 | Do not use the shipped sequential tables as they are, since they are optimistic in clock gate delay and slew for setup timing (2 of 196 entries, by up to 82.2 ps or 5.2%), setup (10 of 18 entries, by up to 96.1 ps), hold (9 of 18 entries, by up to 110.3 ps) and pulse width (1 of 1 entry, by up to 12.4 ps). 2 pulse-width entries sit at the ramp floor and are listed apart. |

Every error is the shipped value minus Ogrin's at the same index point and corner. Delay and slew errors are relative to Ogrin's value and are left out where it is under 10 ps. Setup, hold and pulse width errors are in ps. Without figure counts those delays and slews and the pulse widths at the ramp floor.

A setup, hold or pulse-width entry is optimistic where Ogrin's pass test fails at the shipped value, which then lies below Ogrin's value. It is pessimistic where the test passes and the shipped value lies more than 3 ps above Ogrin's, wasting that margin. A delay or slew entry is optimistic for setup timing where the shipped value lies below Ogrin's by more than 5% of Ogrin's value or 2 ps, whichever is larger, and pessimistic where it lies as far above. A corner's sequential tables can be trusted as they are where no entry is optimistic. Otherwise the verdict names each optimistic class with its count of entries and how far its worst entry lies below Ogrin's.

A shipped pulse width that equals the full-swing ramp of its transition, transition x slew_derate / (upper - lower slew threshold) at the corner's thresholds, to within 1 ppm of the ramp, is the ramp floor and not a measured width. Such entries are listed apart and left out of every figure, histogram and verdict.

Ogrin's values come from the kit's pre-layout netlists (the plain netlist under libs.ref/sky130_fd_sc_hd/spice), with no layout parasitics. Where a shipped table includes the wiring inside the cell, part of its error comes from that wiring and not from a fault of the table.

| corner | run | class | entries | without figure | median abs error | signed median | worst | worst at |
|---|---|---|---:|---:|---:|---:|---:|---|
| ff_n40C_1v95 | ci-035d356-2026-12-20-2 | clock gate | 196 | 3 | 15.2% | +7.5% | +63.5% | sky130_fd_sc_hd__dlclkp_1 CLK-GCLK combinational cell_rise (CLK slew 1500 ps, GCLK load 0.5 fF) |
| ff_n40C_1v95 | ci-035d356-2026-12-20-2 | setup | 18 | 0 | 39.16 ps | -39.16 ps | -109.73 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE setup_rising rise_constraint (CLK slew 1500 ps, GATE slew 10 ps) |
| ff_n40C_1v95 | ci-035d356-2026-12-20-2 | hold | 18 | 0 | 22.66 ps | +12.88 ps | +63.24 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE hold_rising fall_constraint (CLK slew 1500 ps, GATE slew 1500 ps) |
| ff_n40C_1v95 | ci-035d356-2026-12-20-2 | pulse width | 3 | 2 | 24.90 ps | +24.90 ps | +24.90 ps | sky130_fd_sc_hd__dlclkp_1 CLK-CLK min_pulse_width fall_constraint (CLK slew 10 ps) |
| ss_100C_1v60 | full-035d356-2026-12-20-2 | clock gate | 196 | 0 | 34.7% | +34.7% | +111.4% | sky130_fd_sc_hd__dlclkp_1 CLK-GCLK combinational fall_transition (CLK slew 79.37 ps, GCLK load 0.5 fF) |
| ss_100C_1v60 | full-035d356-2026-12-20-2 | latch transparency | 196 | 0 | 39.3% | +39.3% | +118.2% | sky130_fd_sc_hd__dlxtp_1 D-Q combinational cell_rise (D slew 5000 ps, Q load 0.5 fF) |
| ss_100C_1v60 | full-035d356-2026-12-20-2 | latch enable | 196 | 0 | 54.7% | +54.7% | +130.1% | sky130_fd_sc_hd__dlxtp_1 GATE-Q rising_edge cell_fall (GATE slew 5000 ps, Q load 0.5 fF) |
| ss_100C_1v60 | full-035d356-2026-12-20-2 | setup | 36 | 0 | 173.41 ps | +21.45 ps | +648.80 ps | sky130_fd_sc_hd__dlxtp_1 GATE-D setup_falling rise_constraint (GATE slew 10 ps, D slew 5000 ps) |
| ss_100C_1v60 | full-035d356-2026-12-20-2 | hold | 36 | 0 | 177.19 ps | -75.38 ps | -636.18 ps | sky130_fd_sc_hd__dlxtp_1 GATE-D hold_falling rise_constraint (GATE slew 10 ps, D slew 5000 ps) |
| ss_100C_1v60 | full-035d356-2026-12-20-2 | pulse width | 6 | 4 | 103.81 ps | +103.81 ps | +198.32 ps | sky130_fd_sc_hd__dlxtp_1 GATE-GATE min_pulse_width rise_constraint (GATE slew 10 ps) |
| tt_025C_1v80 | ci-035d356-2026-12-20-2 | clock gate | 196 | 0 | 17.3% | +17.3% | +63.7% | sky130_fd_sc_hd__dlclkp_1 CLK-GCLK combinational fall_transition (CLK slew 10 ps, GCLK load 0.5 fF) |
| tt_025C_1v80 | ci-035d356-2026-12-20-2 | latch transparency | 588 | 0 | 22.2% | +22.2% | +67.5% | sky130_fd_sc_hd__dlxtp_1 D-Q combinational cell_rise (D slew 1500 ps, Q load 0.5 fF) |
| tt_025C_1v80 | ci-035d356-2026-12-20-2 | latch enable | 588 | 0 | 23.6% | +23.6% | +95.1% | sky130_fd_sc_hd__dlxtp_1 GATE-Q rising_edge cell_fall (GATE slew 1500 ps, Q load 0.5 fF) |
| tt_025C_1v80 | ci-035d356-2026-12-20-2 | setup | 54 | 0 | 40.88 ps | +6.46 ps | +137.79 ps | sky130_fd_sc_hd__dlxtp_1 GATE-D setup_falling rise_constraint (GATE slew 10 ps, D slew 1500 ps) |
| tt_025C_1v80 | ci-035d356-2026-12-20-2 | hold | 54 | 0 | 36.98 ps | -6.94 ps | -134.46 ps | sky130_fd_sc_hd__dlxtp_1 GATE-D hold_falling rise_constraint (GATE slew 1500 ps, D slew 1500 ps) |
| tt_025C_1v80 | ci-035d356-2026-12-20-2 | pulse width | 9 | 6 | 24.38 ps | -24.32 ps | +58.29 ps | sky130_fd_sc_hd__dlxtp_1 GATE-GATE min_pulse_width rise_constraint (GATE slew 10 ps) |
| tt_100C_1v80 | ci-035d356-2026-12-20-2 | clock gate | 196 | 0 | 20.9% | +20.9% | +70.3% | sky130_fd_sc_hd__dlclkp_1 CLK-GCLK combinational fall_transition (CLK slew 23.051 ps, GCLK load 0.5 fF) |
| tt_100C_1v80 | ci-035d356-2026-12-20-2 | setup | 18 | 0 | 41.29 ps | -22.94 ps | +99.38 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE setup_rising rise_constraint (CLK slew 10 ps, GATE slew 1500 ps) |
| tt_100C_1v80 | ci-035d356-2026-12-20-2 | hold | 18 | 0 | 28.40 ps | +0.34 ps | -110.33 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE hold_rising rise_constraint (CLK slew 10 ps, GATE slew 1500 ps) |
| tt_100C_1v80 | ci-035d356-2026-12-20-2 | pulse width | 3 | 2 | 12.41 ps | -12.41 ps | -12.41 ps | sky130_fd_sc_hd__dlclkp_1 CLK-CLK min_pulse_width fall_constraint (CLK slew 10 ps) |

## Pass tests

| pass test | judged |
|---|---|
| GCLK gives the full pulse (it reaches 90% of swing and ends low), with CLK to GCLK at most 10% longer than with ample margin | sky130_fd_sc_hd__dlclkp_1 CLK-GATE setup_rising/rise_constraint |
| GCLK stands: it never moves by more than 10% of swing | sky130_fd_sc_hd__dlclkp_1 CLK-GATE setup_rising/fall_constraint |
| Q keeps the captured value: it never moves by more than 10% of swing | sky130_fd_sc_hd__dlxbn_2 GATE_N-D hold_rising/fall_constraint, sky130_fd_sc_hd__dlxbn_2 GATE_N-D hold_rising/rise_constraint, sky130_fd_sc_hd__dlxtp_1 GATE-D hold_falling/fall_constraint, sky130_fd_sc_hd__dlxtp_1 GATE-D hold_falling/rise_constraint |
| Q reaches the new value and keeps it after the latch closes, with D to Q, measured from the D edge, at most 10% longer than while the latch is transparent (one ample-margin run for each D slew) | sky130_fd_sc_hd__dlxbn_2 GATE_N-D setup_rising/fall_constraint, sky130_fd_sc_hd__dlxbn_2 GATE_N-D setup_rising/rise_constraint, sky130_fd_sc_hd__dlxtp_1 GATE-D setup_falling/fall_constraint, sky130_fd_sc_hd__dlxtp_1 GATE-D setup_falling/rise_constraint |
| delay and slew: within 5% or 2 ps of Ogrin's value at every shipped point | 48 finding(s) of sky130_fd_sc_hd__dlclkp_1, sky130_fd_sc_hd__dlxbn_2, sky130_fd_sc_hd__dlxtp_1 |
| latch opposite to GATE, both ways: GCLK completes its fall with at most 10% pushout and the next CLK rise gives no GCLK movement past 10% (disabling), or the next CLK rise gives the full rise with at most 10% pushout and GCLK ends high (enabling); the entry is the larger width | sky130_fd_sc_hd__dlclkp_1 CLK-CLK min_pulse_width/fall_constraint |
| structure: the shipped group or attribute states what the probe simulation shows | 61 finding(s) of sky130_fd_sc_hd__dlclkp_1, sky130_fd_sc_hd__dlxbn_2, sky130_fd_sc_hd__dlxtp_1 |
| the GCLK pulse is unchanged: GCLK is above 90% of swing from the ample run's 90% time plus 10% until CLK falls, and ends low | sky130_fd_sc_hd__dlclkp_1 CLK-GATE hold_rising/fall_constraint |
| the absent GCLK pulse stays absent: GCLK never rises past 10% of swing | sky130_fd_sc_hd__dlclkp_1 CLK-GATE hold_rising/rise_constraint |
| the open pulse lets D through, both ways: Q completes its transition to within 10% of swing with the enable to Q delay at most 10% longer than with a wide pulse, and keeps the new value after the latch closes; the entry is the larger width | sky130_fd_sc_hd__dlxbn_2 GATE_N-GATE_N min_pulse_width/fall_constraint, sky130_fd_sc_hd__dlxtp_1 GATE-GATE min_pulse_width/rise_constraint |

## Findings

| cell | pin | arc | corner | topic | expected | seen | severity | action | evidence |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/rise_constraint | ff_n40C_1v95 | criterion | Ogrin's test: the absent GCLK pulse stays absent: GCLK never rises past 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 6 of 9 shipped values, by up to 47.2 ps below Ogrin's value, at (CLK slew 10 ps, GATE slew 1500 ps); in the runs at the shipped values, output moves 0.1% to 108.1% of swing | error | the shipped check is optimistic, so raise it by 48 ps, or use Ogrin's table in build/liberty/ogrin__ff_n40C_1v95.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/fall_constraint | ff_n40C_1v95 | criterion | Ogrin's test: GCLK stands: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 9 of 9 shipped values, by up to 74.6 ps below Ogrin's value, at (CLK slew 1500 ps, GATE slew 1500 ps); in the runs at the shipped values, output moves 101.3% to 108.1% of swing | error | the shipped check is optimistic, so raise it by 75 ps, or use Ogrin's table in build/liberty/ogrin__ff_n40C_1v95.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/rise_constraint | ff_n40C_1v95 | criterion | Ogrin's test: GCLK gives the full pulse (it reaches 90% of swing and ends low), with CLK to GCLK at most 10% longer than with ample margin | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 7 of 9 shipped values, by up to 109.7 ps below Ogrin's value, at (CLK slew 1500 ps, GATE slew 10 ps); in the runs at the shipped values, delay pushout 0.4% to 107.8% | error | the shipped check is optimistic, so raise it by 110 ps, or use Ogrin's table in build/liberty/ogrin__ff_n40C_1v95.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/fall_constraint | ss_100C_1v60 | criterion | Ogrin's test: the GCLK pulse is unchanged: GCLK is above 90% of swing from the ample run's 90% time plus 10% until CLK falls, and ends low | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 3 of 9 shipped values, by up to 211.9 ps below Ogrin's value, at (CLK slew 10 ps, GATE slew 5000 ps); in the runs at the shipped values, output moves 1.5% to 100.0% of swing | error | the shipped check is optimistic, so raise it by 212 ps (Ogrin's table is left out of build/liberty/ogrin__ss_100C_1v60.lib, so there is none to use instead) | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/rise_constraint | ss_100C_1v60 | criterion | Ogrin's test: the absent GCLK pulse stays absent: GCLK never rises past 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 6 of 9 shipped values, by up to 552.5 ps below Ogrin's value, at (CLK slew 10 ps, GATE slew 5000 ps); in the runs at the shipped values, output moves 0.1% to 109.1% of swing | error | the shipped check is optimistic, so raise it by 553 ps (Ogrin's table is left out of build/liberty/ogrin__ss_100C_1v60.lib, so there is none to use instead) | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/fall_constraint | ss_100C_1v60 | criterion | Ogrin's test: GCLK stands: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 6 of 9 shipped values, by up to 426.5 ps below Ogrin's value, at (CLK slew 5000 ps, GATE slew 10 ps); in the runs at the shipped values, output moves 0.8% to 101.4% of swing | error | the shipped check is optimistic, so raise it by 427 ps (Ogrin's table is left out of build/liberty/ogrin__ss_100C_1v60.lib, so there is none to use instead) | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/rise_constraint | ss_100C_1v60 | criterion | Ogrin's test: GCLK gives the full pulse (it reaches 90% of swing and ends low), with CLK to GCLK at most 10% longer than with ample margin | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 3 of 9 shipped values, by up to 452.2 ps below Ogrin's value, at (CLK slew 5000 ps, GATE slew 10 ps); in the runs at the shipped values, delay pushout -0.7% to 24.7%, the output edge never came in 2 run(s) | error | the shipped check is optimistic, so raise it by 453 ps (Ogrin's table is left out of build/liberty/ogrin__ss_100C_1v60.lib, so there is none to use instead) | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D hold_falling/fall_constraint | ss_100C_1v60 | criterion | Ogrin's test: Q keeps the captured value: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 2 of 9 shipped values, by up to 121.2 ps below Ogrin's value, at (GATE slew 10 ps, D slew 5000 ps); in the runs at the shipped values, output moves 0.0% to 100.0% of swing | error | the shipped check is optimistic, so raise it by 122 ps (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D hold_falling/rise_constraint | ss_100C_1v60 | criterion | Ogrin's test: Q keeps the captured value: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 9 of 9 shipped values, by up to 636.2 ps below Ogrin's value, at (GATE slew 10 ps, D slew 5000 ps); in the runs at the shipped values, output moves 100.0% to 100.1% of swing | error | the shipped check is optimistic, so raise it by 637 ps (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D setup_falling/fall_constraint | ss_100C_1v60 | criterion | Ogrin's test: Q reaches the new value and keeps it after the latch closes, with D to Q, measured from the D edge, at most 10% longer than while the latch is transparent (one ample-margin run for each D slew) | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 5 of 9 shipped values, by up to 168.9 ps below Ogrin's value, at (GATE slew 5000 ps, D slew 10 ps); in the runs at the shipped values, delay pushout -0.0% to 8.6%, the output edge never came in 5 run(s) | error | the shipped check is optimistic, so raise it by 169 ps (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D setup_falling/rise_constraint | ss_100C_1v60 | criterion | Ogrin's test: Q reaches the new value and keeps it after the latch closes, with D to Q, measured from the D edge, at most 10% longer than while the latch is transparent (one ample-margin run for each D slew) | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 1 of 9 shipped values, by up to 14.6 ps below Ogrin's value, at (GATE slew 5000 ps, D slew 10 ps); in the runs at the shipped values, delay pushout 0.0% to 10.6% | error | the shipped check is optimistic, so raise it by 15 ps (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | CLK | CLK-CLK min_pulse_width/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: latch opposite to GATE, both ways: GCLK completes its fall with at most 10% pushout and the next CLK rise gives no GCLK movement past 10% (disabling), or the next CLK rise gives the full rise with at most 10% pushout and GCLK ends high (enabling); the entry is the larger width | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 1 of 1 shipped values, by up to 24.4 ps below Ogrin's value, at (CLK slew 10 ps), and 2 value(s) at the ramp floor are left out; in the runs at the shipped values, delay pushout -0.4% to 13.2%, output moves 0.0% to 100.0% of swing | error | the shipped check is optimistic, so raise it by 25 ps, or use Ogrin's table in build/liberty/ogrin__tt_025C_1v80.lib | 6 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: the GCLK pulse is unchanged: GCLK is above 90% of swing from the ample run's 90% time plus 10% until CLK falls, and ends low | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 3 of 9 shipped values, by up to 22.5 ps below Ogrin's value, at (CLK slew 10 ps, GATE slew 1500 ps); in the runs at the shipped values, output moves 2.5% to 100.0% of swing | error | the shipped check is optimistic, so raise it by 23 ps, or use Ogrin's table in build/liberty/ogrin__tt_025C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: the absent GCLK pulse stays absent: GCLK never rises past 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 6 of 9 shipped values, by up to 113.4 ps below Ogrin's value, at (CLK slew 10 ps, GATE slew 1500 ps); in the runs at the shipped values, output moves 0.1% to 108.2% of swing | error | the shipped check is optimistic, so raise it by 114 ps, or use Ogrin's table in build/liberty/ogrin__tt_025C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: GCLK stands: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 6 of 9 shipped values, by up to 115.8 ps below Ogrin's value, at (CLK slew 1500 ps, GATE slew 1500 ps); in the runs at the shipped values, output moves 0.7% to 102.9% of swing | error | the shipped check is optimistic, so raise it by 116 ps, or use Ogrin's table in build/liberty/ogrin__tt_025C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: GCLK gives the full pulse (it reaches 90% of swing and ends low), with CLK to GCLK at most 10% longer than with ample margin | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 5 of 9 shipped values, by up to 122.9 ps below Ogrin's value, at (CLK slew 1500 ps, GATE slew 10 ps); in the runs at the shipped values, delay pushout -0.4% to 53.1%, the output edge never came in 1 run(s) | error | the shipped check is optimistic, so raise it by 123 ps, or use Ogrin's table in build/liberty/ogrin__tt_025C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxbn_2 | D | GATE_N-D hold_rising/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q keeps the captured value: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 4 of 9 shipped values, by up to 40.6 ps below Ogrin's value, at (GATE_N slew 10 ps, D slew 1500 ps); in the runs at the shipped values, output moves 0.0% to 100.0% of swing | error | the shipped check is optimistic, so raise it by 41 ps, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxbn_2 | D | GATE_N-D hold_rising/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q keeps the captured value: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 5 of 9 shipped values, by up to 108.1 ps below Ogrin's value, at (GATE_N slew 10 ps, D slew 1500 ps); in the runs at the shipped values, output moves 0.0% to 100.0% of swing | error | the shipped check is optimistic, so raise it by 109 ps, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxbn_2 | D | GATE_N-D setup_rising/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q reaches the new value and keeps it after the latch closes, with D to Q, measured from the D edge, at most 10% longer than while the latch is transparent (one ample-margin run for each D slew) | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 4 of 9 shipped values, by up to 82.9 ps below Ogrin's value, at (GATE_N slew 1500 ps, D slew 10 ps); in the runs at the shipped values, delay pushout -1.2% to 26.3%, the output edge never came in 3 run(s) | error | the shipped check is optimistic, so raise it by 83 ps, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxbn_2 | D | GATE_N-D setup_rising/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q reaches the new value and keeps it after the latch closes, with D to Q, measured from the D edge, at most 10% longer than while the latch is transparent (one ample-margin run for each D slew) | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 3 of 9 shipped values, by up to 77.8 ps below Ogrin's value, at (GATE_N slew 1500 ps, D slew 10 ps); in the runs at the shipped values, delay pushout -0.0% to 3.9%, the output edge never came in 3 run(s) | error | the shipped check is optimistic, so raise it by 78 ps, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxbn_2 | GATE_N | GATE_N-GATE_N min_pulse_width/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: the open pulse lets D through, both ways: Q completes its transition to within 10% of swing with the enable to Q delay at most 10% longer than with a wide pulse, and keeps the new value after the latch closes; the entry is the larger width | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 1 of 1 shipped values, by up to 24.3 ps below Ogrin's value, at (GATE_N slew 10 ps), and 2 value(s) at the ramp floor are left out; in the runs at the shipped values, delay pushout -0.0% to 0.2%, the output edge never came in 1 run(s) | error | the shipped check is optimistic, so raise it by 25 ps, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 6 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D hold_falling/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q keeps the captured value: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 2 of 9 shipped values, by up to 7.3 ps below Ogrin's value, at (GATE slew 10 ps, D slew 1500 ps); in the runs at the shipped values, output moves 0.1% to 100.0% of swing | error | the shipped check is optimistic, so raise it by 8 ps, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D hold_falling/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q keeps the captured value: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 9 of 9 shipped values, by up to 134.5 ps below Ogrin's value, at (GATE slew 1500 ps, D slew 1500 ps); in the runs at the shipped values, output moves 100.0% to 100.2% of swing | error | the shipped check is optimistic, so raise it by 135 ps, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D setup_falling/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q reaches the new value and keeps it after the latch closes, with D to Q, measured from the D edge, at most 10% longer than while the latch is transparent (one ample-margin run for each D slew) | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 6 of 9 shipped values, by up to 24.6 ps below Ogrin's value, at (GATE slew 1500 ps, D slew 10 ps); in the runs at the shipped values, delay pushout 0.8% to 16.6%, the output edge never came in 4 run(s) | error | the shipped check is optimistic, so raise it by 25 ps, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | CLK | CLK-CLK min_pulse_width/fall_constraint | tt_100C_1v80 | criterion | Ogrin's test: latch opposite to GATE, both ways: GCLK completes its fall with at most 10% pushout and the next CLK rise gives no GCLK movement past 10% (disabling), or the next CLK rise gives the full rise with at most 10% pushout and GCLK ends high (enabling); the entry is the larger width | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 1 of 1 shipped values, by up to 12.4 ps below Ogrin's value, at (CLK slew 10 ps), and 2 value(s) at the ramp floor are left out; in the runs at the shipped values, delay pushout -0.2% to 10.7%, output moves 0.0% to 100.0% of swing | error | the shipped check is optimistic, so raise it by 13 ps, or use Ogrin's table in build/liberty/ogrin__tt_100C_1v80.lib | 6 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/fall_constraint | tt_100C_1v80 | criterion | Ogrin's test: the GCLK pulse is unchanged: GCLK is above 90% of swing from the ample run's 90% time plus 10% until CLK falls, and ends low | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 3 of 9 shipped values, by up to 29.1 ps below Ogrin's value, at (CLK slew 10 ps, GATE slew 500 ps); in the runs at the shipped values, output moves 3.0% to 100.0% of swing | error | the shipped check is optimistic, so raise it by 30 ps, or use Ogrin's table in build/liberty/ogrin__tt_100C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/rise_constraint | tt_100C_1v80 | criterion | Ogrin's test: the absent GCLK pulse stays absent: GCLK never rises past 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 6 of 9 shipped values, by up to 110.3 ps below Ogrin's value, at (CLK slew 10 ps, GATE slew 1500 ps); in the runs at the shipped values, output moves 0.1% to 107.7% of swing | error | the shipped check is optimistic, so raise it by 111 ps, or use Ogrin's table in build/liberty/ogrin__tt_100C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/fall_constraint | tt_100C_1v80 | criterion | Ogrin's test: GCLK stands: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 6 of 9 shipped values, by up to 96.1 ps below Ogrin's value, at (CLK slew 1500 ps, GATE slew 1500 ps); in the runs at the shipped values, output moves 0.8% to 102.3% of swing | error | the shipped check is optimistic, so raise it by 97 ps, or use Ogrin's table in build/liberty/ogrin__tt_100C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/rise_constraint | tt_100C_1v80 | criterion | Ogrin's test: GCLK gives the full pulse (it reaches 90% of swing and ends low), with CLK to GCLK at most 10% longer than with ample margin | shipped with violation_delay_degrade_pct 10%; optimistic: Ogrin's test fails at 4 of 9 shipped values, by up to 89.4 ps below Ogrin's value, at (CLK slew 1500 ps, GATE slew 10 ps); in the runs at the shipped values, delay pushout -0.5% to 41.6% | error | the shipped check is optimistic, so raise it by 90 ps, or use Ogrin's table in build/liberty/ogrin__tt_100C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | CLK | CLK-CLK min_pulse_width/fall_constraint | ff_n40C_1v95 | criterion | Ogrin's test: latch opposite to GATE, both ways: GCLK completes its fall with at most 10% pushout and the next CLK rise gives no GCLK movement past 10% (disabling), or the next CLK rise gives the full rise with at most 10% pushout and GCLK ends high (enabling); the entry is the larger width | shipped with violation_delay_degrade_pct 10%; pessimistic: Ogrin's test passes at every shipped value, 1 of 1 lie more than 3 ps above Ogrin's, by up to 24.9 ps at (CLK slew 10 ps), and 2 value(s) at the ramp floor are left out; in the runs at the shipped values, delay pushout -0.3% to 0.0%, output moves 0.0% to 0.3% of swing | warning | keep the check, which is safe but wastes up to 25 ps of margin, or use Ogrin's table in build/liberty/ogrin__ff_n40C_1v95.lib | 6 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/fall_constraint | ff_n40C_1v95 | criterion | Ogrin's test: the GCLK pulse is unchanged: GCLK is above 90% of swing from the ample run's 90% time plus 10% until CLK falls, and ends low | shipped with violation_delay_degrade_pct 10%; pessimistic: Ogrin's test passes at every shipped value, 8 of 9 lie more than 3 ps above Ogrin's, by up to 63.2 ps at (CLK slew 1500 ps, GATE slew 1500 ps); in the runs at the shipped values, output moves 3.8% to 7.2% of swing | warning | keep the check, which is safe but wastes up to 64 ps of margin, or use Ogrin's table in build/liberty/ogrin__ff_n40C_1v95.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_fall | ff_n40C_1v95 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +9.3% against Ogrin, worst +48.0 ps (+5.6%) at (CLK slew 1500 ps, GCLK load 200.51 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 48 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 48 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin__ff_n40C_1v95.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_rise | ff_n40C_1v95 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median -2.9% against Ogrin, worst -323.4 ps (-23.0%) at (CLK slew 1500 ps, GCLK load 200.51 fF), 21 of 49 below Ogrin's by more than the bound (optimistic for setup) and 21 above it (pessimistic for setup) | warning | allow 324 ps of uncertainty on setup paths through this arc, where the shipped value is up to 324 ps short; elsewhere it lies up to 17 ps above Ogrin's, which hold checks should not rely on, or use Ogrin's table in build/liberty/ogrin__ff_n40C_1v95.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational fall_transition | ff_n40C_1v95 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +16.3% against Ogrin, worst +30.3 ps (+5.0%) at (CLK slew 53.133 ps, GCLK load 200.51 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 43 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 31 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin__ff_n40C_1v95.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational rise_transition | ff_n40C_1v95 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median -17.6% against Ogrin, worst -453.7 ps (-23.3%) at (CLK slew 282.311 ps, GCLK load 200.51 fF), 32 of 49 below Ogrin's by more than the bound (optimistic for setup) and 14 above it (pessimistic for setup) | warning | allow 454 ps of uncertainty on setup paths through this arc, where the shipped value is up to 454 ps short; elsewhere it lies up to 5 ps above Ogrin's, which hold checks should not rely on, or use Ogrin's table in build/liberty/ogrin__ff_n40C_1v95.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | CLK | CLK-CLK min_pulse_width/fall_constraint | ss_100C_1v60 | criterion | Ogrin's test: latch opposite to GATE, both ways: GCLK completes its fall with at most 10% pushout and the next CLK rise gives no GCLK movement past 10% (disabling), or the next CLK rise gives the full rise with at most 10% pushout and GCLK ends high (enabling); the entry is the larger width | shipped with violation_delay_degrade_pct 10%; pessimistic: Ogrin's test passes at every shipped value, 1 of 1 lie more than 3 ps above Ogrin's, by up to 9.3 ps at (CLK slew 10 ps), and 2 value(s) at the ramp floor are left out; in the runs at the shipped values, delay pushout -0.2% to 0.0%, output moves 0.0% to 1.8% of swing | warning | keep the check, which is safe but wastes up to 10 ps of margin (Ogrin's table is left out of build/liberty/ogrin__ss_100C_1v60.lib, so there is none to use instead) | 6 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_fall | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +37.8% against Ogrin, worst +910.3 ps (+32.4%) at (CLK slew 5000 ps, GCLK load 331.889 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 911 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin__ss_100C_1v60.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_rise | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +35.9% against Ogrin, worst +599.9 ps (+14.9%) at (CLK slew 5000 ps, GCLK load 331.889 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 600 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin__ss_100C_1v60.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational fall_transition | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +34.6% against Ogrin, worst +700.0 ps (+32.3%) at (CLK slew 28.173 ps, GCLK load 331.889 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 700 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin__ss_100C_1v60.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational rise_transition | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +13.1% against Ogrin, worst +249.1 ps (+5.2%) at (CLK slew 79.37 ps, GCLK load 331.889 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 48 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 250 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin__ss_100C_1v60.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | GATE | GATE-GATE min_pulse_width/rise_constraint | ss_100C_1v60 | criterion | Ogrin's test: the open pulse lets D through, both ways: Q completes its transition to within 10% of swing with the enable to Q delay at most 10% longer than with a wide pulse, and keeps the new value after the latch closes; the entry is the larger width | shipped with violation_delay_degrade_pct 10%; pessimistic: Ogrin's test passes at every shipped value, 1 of 1 lie more than 3 ps above Ogrin's, by up to 198.3 ps at (GATE slew 10 ps), and 2 value(s) at the ramp floor are left out; in the runs at the shipped values, delay pushout -0.0% to 0.0% | warning | keep the check, which is safe but wastes up to 199 ps of margin (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 6 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational cell_fall | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +40.1% against Ogrin, worst +757.8 ps (+27.8%) at (D slew 5000 ps, Q load 341.807 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 758 ps of margin; it is optimistic for hold by as much (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational cell_rise | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +60.5% against Ogrin, worst +790.7 ps (+19.3%) at (D slew 5000 ps, Q load 341.807 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 791 ps of margin; it is optimistic for hold by as much (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational fall_transition | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +39.3% against Ogrin, worst +667.0 ps (+29.9%) at (D slew 5000 ps, Q load 341.807 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 668 ps of margin; it is optimistic for hold by as much (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational rise_transition | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +9.1% against Ogrin, worst +101.1 ps (+2.1%) at (D slew 223.607 ps, Q load 341.807 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 28 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 22 ps of margin; it is optimistic for hold by as much (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge cell_fall | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +76.7% against Ogrin, worst +1263.7 ps (+54.7%) at (GATE slew 5000 ps, Q load 341.807 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 1264 ps of margin; it is optimistic for hold by as much (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge cell_rise | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +63.8% against Ogrin, worst +900.9 ps (+21.2%) at (GATE slew 5000 ps, Q load 341.807 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 901 ps of margin; it is optimistic for hold by as much (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge fall_transition | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +39.4% against Ogrin, worst +668.6 ps (+30.0%) at (GATE slew 79.37 ps, Q load 341.807 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 669 ps of margin; it is optimistic for hold by as much (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge rise_transition | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +9.1% against Ogrin, worst +101.3 ps (+2.1%) at (GATE slew 79.37 ps, Q load 341.807 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 28 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 21 ps of margin; it is optimistic for hold by as much (build/liberty holds no library of Ogrin's for this corner, so there is none to use instead) | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +18.3% against Ogrin, worst +108.3 ps (+11.1%) at (CLK slew 1500 ps, GCLK load 152.903 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 109 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +18.9% against Ogrin, worst +82.2 ps (+54.2%) at (CLK slew 1500 ps, GCLK load 0.5 fF), 1 of 49 below Ogrin's by more than the bound (optimistic for setup) and 36 above it (pessimistic for setup) | warning | allow 62 ps of uncertainty on setup paths through this arc, where the shipped value is up to 62 ps short; elsewhere it lies up to 83 ps above Ogrin's, which hold checks should not rely on, or use Ogrin's table in build/liberty/ogrin__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +20.9% against Ogrin, worst +49.1 ps (+7.6%) at (CLK slew 282.311 ps, GCLK load 152.903 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 50 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +1.1% against Ogrin, worst -118.3 ps (-7.3%) at (CLK slew 282.311 ps, GCLK load 152.903 fF), 14 of 49 below Ogrin's by more than the bound (optimistic for setup) and 21 above it (pessimistic for setup) | warning | allow 119 ps of uncertainty on setup paths through this arc, where the shipped value is up to 119 ps short; elsewhere it lies up to 13 ps above Ogrin's, which hold checks should not rely on, or use Ogrin's table in build/liberty/ogrin__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | D-Q combinational cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +23.0% against Ogrin, worst +120.6 ps (+12.3%) at (D slew 1500 ps, Q load 293.894 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 121 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | D-Q combinational cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +34.0% against Ogrin, worst +172.0 ps (+55.0%) at (D slew 1500 ps, Q load 12.122 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 44 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 172 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | D-Q combinational fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +22.7% against Ogrin, worst +66.4 ps (+10.6%) at (D slew 10 ps, Q load 293.894 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 67 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | D-Q combinational rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +7.0% against Ogrin, worst -54.2 ps (-3.5%) at (D slew 122.474 ps, Q load 293.894 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 28 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 9 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | GATE_N-Q falling_edge cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +26.6% against Ogrin, worst +148.1 ps (+14.2%) at (GATE_N slew 1500 ps, Q load 293.894 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 149 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | GATE_N-Q falling_edge cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +31.8% against Ogrin, worst +173.1 ps (+27.3%) at (GATE_N slew 1500 ps, Q load 12.122 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 174 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | GATE_N-Q falling_edge fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +23.0% against Ogrin, worst +65.7 ps (+10.5%) at (GATE_N slew 650.743 ps, Q load 293.894 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 66 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | GATE_N-Q falling_edge rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +6.9% against Ogrin, worst -52.0 ps (-3.4%) at (GATE_N slew 282.311 ps, Q load 293.894 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 28 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 8 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | D-Q_N combinational cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +30.9% against Ogrin, worst +190.9 ps (+22.2%) at (D slew 1500 ps, Q_N load 313.12 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 191 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | D-Q_N combinational cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +18.5% against Ogrin, worst +99.5 ps (+18.2%) at (D slew 1500 ps, Q_N load 0.5 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 42 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 100 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | D-Q_N combinational fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +14.3% against Ogrin, worst +24.4 ps (+3.7%) at (D slew 650.743 ps, Q_N load 313.12 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 35 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 8 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | D-Q_N combinational rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median -1.5% against Ogrin, worst -159.3 ps (-9.6%) at (D slew 650.743 ps, Q_N load 313.12 fF), 21 of 49 below Ogrin's by more than the bound (optimistic for setup) and 21 above it (pessimistic for setup) | warning | allow 160 ps of uncertainty on setup paths through this arc, where the shipped value is up to 160 ps short; elsewhere it lies up to 7 ps above Ogrin's, which hold checks should not rely on, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | GATE_N-Q_N falling_edge cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +32.3% against Ogrin, worst +190.7 ps (+16.2%) at (GATE_N slew 1500 ps, Q_N load 313.12 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 191 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | GATE_N-Q_N falling_edge cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +22.2% against Ogrin, worst +126.5 ps (+20.7%) at (GATE_N slew 1500 ps, Q_N load 0.5 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 42 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 127 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | GATE_N-Q_N falling_edge fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +14.2% against Ogrin, worst +23.5 ps (+3.5%) at (GATE_N slew 10 ps, Q_N load 313.12 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 35 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 8 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | GATE_N-Q_N falling_edge rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median -1.5% against Ogrin, worst -158.9 ps (-9.6%) at (GATE_N slew 10 ps, Q_N load 313.12 fF), 21 of 49 below Ogrin's by more than the bound (optimistic for setup) and 21 above it (pessimistic for setup) | warning | allow 159 ps of uncertainty on setup paths through this arc, where the shipped value is up to 159 ps short; elsewhere it lies up to 7 ps above Ogrin's, which hold checks should not rely on, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D setup_falling/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q reaches the new value and keeps it after the latch closes, with D to Q, measured from the D edge, at most 10% longer than while the latch is transparent (one ample-margin run for each D slew) | shipped with violation_delay_degrade_pct 10%; pessimistic: Ogrin's test passes at every shipped value, 9 of 9 lie more than 3 ps above Ogrin's, by up to 137.8 ps at (GATE slew 10 ps, D slew 1500 ps); in the runs at the shipped values, delay pushout 0.0% to 7.9% | warning | keep the check, which is safe but wastes up to 138 ps of margin, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | GATE | GATE-GATE min_pulse_width/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: the open pulse lets D through, both ways: Q completes its transition to within 10% of swing with the enable to Q delay at most 10% longer than with a wide pulse, and keeps the new value after the latch closes; the entry is the larger width | shipped with violation_delay_degrade_pct 10%; pessimistic: Ogrin's test passes at every shipped value, 1 of 1 lie more than 3 ps above Ogrin's, by up to 58.3 ps at (GATE slew 10 ps), and 2 value(s) at the ramp floor are left out; in the runs at the shipped values, delay pushout -0.0% to 0.0% | warning | keep the check, which is safe but wastes up to 59 ps of margin, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 6 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +23.1% against Ogrin, worst +95.8 ps (+9.8%) at (D slew 1500 ps, Q load 160.227 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 96 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +30.2% against Ogrin, worst +164.4 ps (+67.5%) at (D slew 1500 ps, Q load 0.5 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 38 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 165 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +17.6% against Ogrin, worst +43.3 ps (+6.4%) at (D slew 10 ps, Q load 160.227 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 48 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 44 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median -4.1% against Ogrin, worst -198.5 ps (-11.8%) at (D slew 1500 ps, Q load 160.227 fF), 21 of 49 below Ogrin's by more than the bound (optimistic for setup) and 21 above it (pessimistic for setup) | warning | allow 199 ps of uncertainty on setup paths through this arc, where the shipped value is up to 199 ps short; elsewhere it lies up to 9 ps above Ogrin's, which hold checks should not rely on, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +52.1% against Ogrin, worst +228.8 ps (+30.8%) at (GATE slew 1500 ps, Q load 160.227 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 229 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +34.1% against Ogrin, worst +198.1 ps (+71.8%) at (GATE slew 1500 ps, Q load 0.5 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 39 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 199 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +17.8% against Ogrin, worst +43.4 ps (+6.4%) at (GATE slew 10 ps, Q load 160.227 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 48 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 44 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median -4.1% against Ogrin, worst -195.6 ps (-11.6%) at (GATE slew 53.133 ps, Q load 160.227 fF), 21 of 49 below Ogrin's by more than the bound (optimistic for setup) and 21 above it (pessimistic for setup) | warning | allow 196 ps of uncertainty on setup paths through this arc, where the shipped value is up to 196 ps short; elsewhere it lies up to 9 ps above Ogrin's, which hold checks should not rely on, or use Ogrin's table in build/liberty/ogrin_seq__tt_025C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_fall | tt_100C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +22.9% against Ogrin, worst +121.5 ps (+12.6%) at (CLK slew 1500 ps, GCLK load 161.143 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 122 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin__tt_100C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_rise | tt_100C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +21.2% against Ogrin, worst +71.8 ps (+51.1%) at (CLK slew 1500 ps, GCLK load 0.5 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 37 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 72 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin__tt_100C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational fall_transition | tt_100C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +22.0% against Ogrin, worst +60.1 ps (+7.8%) at (CLK slew 23.051 ps, GCLK load 161.143 fF), 0 of 49 below Ogrin's by more than the bound (optimistic for setup) and 49 above it (pessimistic for setup) | warning | keep the table for setup, which is safe but wastes up to 61 ps of margin; it is optimistic for hold by as much, or use Ogrin's table in build/liberty/ogrin__tt_100C_1v80.lib | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational rise_transition | tt_100C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +4.6% against Ogrin, worst -82.2 ps (-5.2%) at (CLK slew 282.311 ps, GCLK load 161.143 fF), 2 of 49 below Ogrin's by more than the bound (optimistic for setup) and 23 above it (pessimistic for setup) | warning | allow 83 ps of uncertainty on setup paths through this arc, where the shipped value is up to 83 ps short; elsewhere it lies up to 13 ps above Ogrin's, which hold checks should not rely on, or use Ogrin's table in build/liberty/ogrin__tt_100C_1v80.lib | 49 shipped grid points against Ogrin's simulations |

Information only, by topic:

| topic | findings | corners | cells | evidence |
|---|---:|---|---|---|
| clock_gate_clock_pin | 4 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80 | sky130_fd_sc_hd__dlclkp_1 | confirmed by simulation |
| clock_gate_enable_pin | 4 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80 | sky130_fd_sc_hd__dlclkp_1 | confirmed by simulation |
| clock_gate_out_pin | 4 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80 | sky130_fd_sc_hd__dlclkp_1 | confirmed by simulation |
| clock_gating_integrated_cell | 4 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80 | sky130_fd_sc_hd__dlclkp_1 | confirmed by simulation |
| latch | 3 | ss_100C_1v60, tt_025C_1v80 | sky130_fd_sc_hd__dlxbn_2, sky130_fd_sc_hd__dlxtp_1 | confirmed by simulation |
| latch and function | 4 | ss_100C_1v60, tt_025C_1v80 | sky130_fd_sc_hd__dlxbn_2, sky130_fd_sc_hd__dlxtp_1 | confirmed by simulation |
| related_pin | 4 | ss_100C_1v60, tt_025C_1v80 | sky130_fd_sc_hd__dlxbn_2, sky130_fd_sc_hd__dlxtp_1 | confirmed by simulation |
| statetable and state_function | 4 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80 | sky130_fd_sc_hd__dlclkp_1 | confirmed by simulation |
| timing_sense | 8 | ss_100C_1v60, tt_025C_1v80 | sky130_fd_sc_hd__dlxbn_2, sky130_fd_sc_hd__dlxtp_1 | confirmed by simulation |
| timing_type | 22 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80 | sky130_fd_sc_hd__dlclkp_1, sky130_fd_sc_hd__dlxbn_2, sky130_fd_sc_hd__dlxtp_1 | confirmed by simulation |

## Notes

- ff_n40C_1v95: clkinv_1 is not audited: the audit covers clock-gate, latch and scan arcs
- ff_n40C_1v95: sky130_fd_sc_hd__dlclkp_1: Ogrin measures CLK-CLK min_pulse_width rise_constraint; the shipped corner has no such table
- ff_n40C_1v95: 9 tables agree with the corner's written library at every shipped point
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: CLK-CLK min_pulse_width fall_constraint is not in build/liberty/ogrin__ss_100C_1v60.lib (left out or not written); its own values were measured at the shipped points
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: CLK-GATE setup_rising rise_constraint is not in build/liberty/ogrin__ss_100C_1v60.lib (left out or not written); its own values were measured at the shipped points
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: CLK-GATE setup_rising fall_constraint is not in build/liberty/ogrin__ss_100C_1v60.lib (left out or not written); its own values were measured at the shipped points
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: CLK-GATE hold_rising rise_constraint is not in build/liberty/ogrin__ss_100C_1v60.lib (left out or not written); its own values were measured at the shipped points
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: CLK-GATE hold_rising fall_constraint is not in build/liberty/ogrin__ss_100C_1v60.lib (left out or not written); its own values were measured at the shipped points
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: Ogrin measures CLK-CLK min_pulse_width rise_constraint; the shipped corner has no such table
- ss_100C_1v60: 4 tables agree with the corner's written library at every shipped point
- tt_025C_1v80: clkinv_1 is not audited: the audit covers clock-gate, latch and scan arcs
- tt_025C_1v80: sky130_fd_sc_hd__dlclkp_1: Ogrin measures CLK-CLK min_pulse_width rise_constraint; the shipped corner has no such table
- tt_025C_1v80: 43 tables agree with the corner's written library at every shipped point
- tt_100C_1v80: clkinv_1 is not audited: the audit covers clock-gate, latch and scan arcs
- tt_100C_1v80: sky130_fd_sc_hd__dlclkp_1: Ogrin measures CLK-CLK min_pulse_width rise_constraint; the shipped corner has no such table
- tt_100C_1v80: 9 tables agree with the corner's written library at every shipped point
