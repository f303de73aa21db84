# Shipped Liberty audit

Written by `ogrin audit` (src/audit/report.rs) into build/audit/summary.md from the audit.json of every corner audited so far; each row names the run that made it.

Every error is the shipped value minus our own at the same index point and corner. Delay and slew errors are relative to our own value and are left out where it is under 10 ps (counted as without figure). Setup, hold and pulse width errors are in ps.

| corner | run | class | entries | without figure | median abs error | signed median | worst | worst at |
|---|---|---|---:|---:|---:|---:|---:|---|
| ff_n40C_1v95 | ci-ba598a1-2026-12-20 | clock gate | 196 | 3 | 15.2% | +7.5% | +63.5% | sky130_fd_sc_hd__dlclkp_1 CLK-GCLK combinational cell_rise (1500 ps, 0.5 fF) |
| ff_n40C_1v95 | ci-ba598a1-2026-12-20 | setup | 18 | 0 | 39.30 ps | -39.30 ps | -109.72 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE setup_rising rise_constraint (1500 ps, 10 ps) |
| ff_n40C_1v95 | ci-ba598a1-2026-12-20 | hold | 18 | 0 | 22.61 ps | +12.84 ps | +63.24 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE hold_rising fall_constraint (1500 ps, 1500 ps) |
| ff_n40C_1v95 | ci-ba598a1-2026-12-20 | pulse width | 3 | 0 | 526.42 ps | +526.42 ps | +1821.19 ps | sky130_fd_sc_hd__dlclkp_1 CLK-CLK min_pulse_width fall_constraint (1500 ps) |
| ss_100C_1v60 | full-d61a85f-2026-12-20 | clock gate | 196 | 0 | 34.7% | +34.7% | +111.4% | sky130_fd_sc_hd__dlclkp_1 CLK-GCLK combinational fall_transition (79.37 ps, 0.5 fF) |
| ss_100C_1v60 | full-d61a85f-2026-12-20 | latch transparency | 196 | 0 | 39.3% | +39.3% | +118.2% | sky130_fd_sc_hd__dlxtp_1 D-Q combinational cell_rise (5000 ps, 0.5 fF) |
| ss_100C_1v60 | full-d61a85f-2026-12-20 | latch enable | 196 | 0 | 54.7% | +54.7% | +130.1% | sky130_fd_sc_hd__dlxtp_1 GATE-Q rising_edge cell_fall (5000 ps, 0.5 fF) |
| ss_100C_1v60 | full-d61a85f-2026-12-20 | setup | 36 | 0 | 173.35 ps | +21.45 ps | +648.92 ps | sky130_fd_sc_hd__dlxtp_1 GATE-D setup_falling rise_constraint (10 ps, 5000 ps) |
| ss_100C_1v60 | full-d61a85f-2026-12-20 | hold | 36 | 0 | 177.20 ps | -75.37 ps | -636.24 ps | sky130_fd_sc_hd__dlxtp_1 GATE-D hold_falling rise_constraint (10 ps, 5000 ps) |
| ss_100C_1v60 | full-d61a85f-2026-12-20 | pulse width | 6 | 0 | 3286.30 ps | +3286.30 ps | +7532.64 ps | sky130_fd_sc_hd__dlxtp_1 GATE-GATE min_pulse_width rise_constraint (5000 ps) |
| tt_025C_1v80 | ci-ba598a1-2026-12-20 | clock gate | 196 | 0 | 17.3% | +17.3% | +63.7% | sky130_fd_sc_hd__dlclkp_1 CLK-GCLK combinational fall_transition (10 ps, 0.5 fF) |
| tt_025C_1v80 | ci-ba598a1-2026-12-20 | latch transparency | 588 | 0 | 22.2% | +22.2% | +67.5% | sky130_fd_sc_hd__dlxtp_1 D-Q combinational cell_rise (1500 ps, 0.5 fF) |
| tt_025C_1v80 | ci-ba598a1-2026-12-20 | latch enable | 588 | 0 | 23.6% | +23.6% | +95.1% | sky130_fd_sc_hd__dlxtp_1 GATE-Q rising_edge cell_fall (1500 ps, 0.5 fF) |
| tt_025C_1v80 | ci-ba598a1-2026-12-20 | setup | 54 | 0 | 40.83 ps | +6.38 ps | +137.70 ps | sky130_fd_sc_hd__dlxtp_1 GATE-D setup_falling rise_constraint (10 ps, 1500 ps) |
| tt_025C_1v80 | ci-ba598a1-2026-12-20 | hold | 54 | 0 | 37.02 ps | -7.04 ps | -134.47 ps | sky130_fd_sc_hd__dlxtp_1 GATE-D hold_falling rise_constraint (1500 ps, 1500 ps) |
| tt_025C_1v80 | ci-ba598a1-2026-12-20 | pulse width | 9 | 0 | 481.43 ps | +481.43 ps | +2317.87 ps | sky130_fd_sc_hd__dlxtp_1 GATE-GATE min_pulse_width rise_constraint (1500 ps) |
| tt_100C_1v80 | ci-ba598a1-2026-12-20 | clock gate | 196 | 0 | 20.9% | +20.9% | +70.3% | sky130_fd_sc_hd__dlclkp_1 CLK-GCLK combinational fall_transition (23.051 ps, 0.5 fF) |
| tt_100C_1v80 | ci-ba598a1-2026-12-20 | setup | 18 | 0 | 41.35 ps | -22.92 ps | +99.47 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE setup_rising rise_constraint (10 ps, 1500 ps) |
| tt_100C_1v80 | ci-ba598a1-2026-12-20 | hold | 18 | 0 | 28.40 ps | +0.33 ps | -110.49 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE hold_rising rise_constraint (10 ps, 1500 ps) |
| tt_100C_1v80 | ci-ba598a1-2026-12-20 | pulse width | 3 | 0 | 531.68 ps | +531.68 ps | +1943.77 ps | sky130_fd_sc_hd__dlclkp_1 CLK-CLK min_pulse_width fall_constraint (1500 ps) |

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
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/rise_constraint | ff_n40C_1v95 | criterion | Ogrin's test: the absent GCLK pulse stays absent: GCLK never rises past 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 3 of 9 grid points (output moves 0.1% to 108.1% of swing) | warning | add margin of 48 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/fall_constraint | ff_n40C_1v95 | criterion | Ogrin's test: GCLK stands: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 0 of 9 grid points (output moves 101.3% to 108.1% of swing) | warning | add margin of 75 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/rise_constraint | ff_n40C_1v95 | criterion | Ogrin's test: GCLK gives the full pulse (it reaches 90% of swing and ends low), with CLK to GCLK at most 10% longer than with ample margin | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 2 of 9 grid points (delay pushout 0.4% to 107.8%) | warning | add margin of 110 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_fall | ff_n40C_1v95 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +9.3% against Ogrin, worst +48.0 ps (+5.6%) at (1500 ps, 200.51 fF) | warning | allow 48 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_rise | ff_n40C_1v95 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median -2.9% against Ogrin, worst -323.4 ps (-23.0%) at (1500 ps, 200.51 fF) | warning | allow 324 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational fall_transition | ff_n40C_1v95 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +16.3% against Ogrin, worst +30.3 ps (+5.0%) at (53.133 ps, 200.51 fF) | warning | allow 31 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational rise_transition | ff_n40C_1v95 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median -17.6% against Ogrin, worst -453.7 ps (-23.3%) at (282.311 ps, 200.51 fF) | warning | allow 454 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/fall_constraint | ss_100C_1v60 | criterion | Ogrin's test: the GCLK pulse is unchanged: GCLK is above 90% of swing from the ample run's 90% time plus 10% until CLK falls, and ends low | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 6 of 9 grid points (output moves 1.5% to 100.0% of swing) | warning | add margin of 212 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/rise_constraint | ss_100C_1v60 | criterion | Ogrin's test: the absent GCLK pulse stays absent: GCLK never rises past 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 3 of 9 grid points (output moves 0.1% to 109.1% of swing) | warning | add margin of 553 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/fall_constraint | ss_100C_1v60 | criterion | Ogrin's test: GCLK stands: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 3 of 9 grid points (output moves 0.8% to 101.4% of swing) | warning | add margin of 427 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/rise_constraint | ss_100C_1v60 | criterion | Ogrin's test: GCLK gives the full pulse (it reaches 90% of swing and ends low), with CLK to GCLK at most 10% longer than with ample margin | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 6 of 9 grid points (delay pushout -0.7% to 24.7%, the output edge never came in 2 run(s)) | warning | add margin of 453 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_fall | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +37.8% against Ogrin, worst +910.3 ps (+32.4%) at (5000 ps, 331.889 fF) | warning | allow 911 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_rise | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +35.9% against Ogrin, worst +599.9 ps (+14.9%) at (5000 ps, 331.889 fF) | warning | allow 600 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational fall_transition | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +34.6% against Ogrin, worst +700.0 ps (+32.3%) at (28.173 ps, 331.889 fF) | warning | allow 700 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational rise_transition | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +13.1% against Ogrin, worst +249.1 ps (+5.2%) at (79.37 ps, 331.889 fF) | warning | allow 250 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D hold_falling/fall_constraint | ss_100C_1v60 | criterion | Ogrin's test: Q keeps the captured value: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 7 of 9 grid points (output moves 0.0% to 100.0% of swing) | warning | add margin of 122 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D hold_falling/rise_constraint | ss_100C_1v60 | criterion | Ogrin's test: Q keeps the captured value: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 0 of 9 grid points (output moves 100.0% to 100.1% of swing) | warning | add margin of 637 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D setup_falling/fall_constraint | ss_100C_1v60 | criterion | Ogrin's test: Q reaches the new value and keeps it after the latch closes, with D to Q, measured from the D edge, at most 10% longer than while the latch is transparent (one ample-margin run for each D slew) | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 4 of 9 grid points (delay pushout -0.0% to 8.6%, the output edge never came in 5 run(s)) | warning | add margin of 169 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D setup_falling/rise_constraint | ss_100C_1v60 | criterion | Ogrin's test: Q reaches the new value and keeps it after the latch closes, with D to Q, measured from the D edge, at most 10% longer than while the latch is transparent (one ample-margin run for each D slew) | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 8 of 9 grid points (delay pushout 0.0% to 10.6%) | warning | add margin of 15 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational cell_fall | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +40.1% against Ogrin, worst +757.8 ps (+27.8%) at (5000 ps, 341.807 fF) | warning | allow 758 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational cell_rise | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +60.5% against Ogrin, worst +790.7 ps (+19.3%) at (5000 ps, 341.807 fF) | warning | allow 791 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational fall_transition | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +39.3% against Ogrin, worst +667.0 ps (+29.9%) at (5000 ps, 341.807 fF) | warning | allow 668 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational rise_transition | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +9.1% against Ogrin, worst +101.1 ps (+2.1%) at (223.607 ps, 341.807 fF) | warning | allow 102 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge cell_fall | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +76.7% against Ogrin, worst +1263.7 ps (+54.7%) at (5000 ps, 341.807 fF) | warning | allow 1264 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge cell_rise | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +63.8% against Ogrin, worst +900.9 ps (+21.2%) at (5000 ps, 341.807 fF) | warning | allow 901 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge fall_transition | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +39.4% against Ogrin, worst +668.6 ps (+30.0%) at (79.37 ps, 341.807 fF) | warning | allow 669 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge rise_transition | ss_100C_1v60 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +9.1% against Ogrin, worst +101.3 ps (+2.1%) at (79.37 ps, 341.807 fF) | warning | allow 102 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | CLK | CLK-CLK min_pulse_width/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: latch opposite to GATE, both ways: GCLK completes its fall with at most 10% pushout and the next CLK rise gives no GCLK movement past 10% (disabling), or the next CLK rise gives the full rise with at most 10% pushout and GCLK ends high (enabling); the entry is the larger width | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 2 of 3 grid points (delay pushout -0.4% to 13.2%, output moves 0.0% to 100.0% of swing) | warning | add margin of 25 ps to this check, or use Ogrin's table | 6 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: the GCLK pulse is unchanged: GCLK is above 90% of swing from the ample run's 90% time plus 10% until CLK falls, and ends low | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 6 of 9 grid points (output moves 2.5% to 100.0% of swing) | warning | add margin of 23 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: the absent GCLK pulse stays absent: GCLK never rises past 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 3 of 9 grid points (output moves 0.1% to 108.2% of swing) | warning | add margin of 114 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: GCLK stands: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 3 of 9 grid points (output moves 0.7% to 102.9% of swing) | warning | add margin of 116 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: GCLK gives the full pulse (it reaches 90% of swing and ends low), with CLK to GCLK at most 10% longer than with ample margin | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 4 of 9 grid points (delay pushout -0.4% to 53.1%, the output edge never came in 1 run(s)) | warning | add margin of 123 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +18.3% against Ogrin, worst +108.3 ps (+11.1%) at (1500 ps, 152.903 fF) | warning | allow 109 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +18.9% against Ogrin, worst +82.2 ps (+54.2%) at (1500 ps, 0.5 fF) | warning | allow 83 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +20.9% against Ogrin, worst +49.1 ps (+7.6%) at (282.311 ps, 152.903 fF) | warning | allow 50 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +1.1% against Ogrin, worst -118.3 ps (-7.3%) at (282.311 ps, 152.903 fF) | warning | allow 119 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | D | GATE_N-D hold_rising/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q keeps the captured value: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 5 of 9 grid points (output moves 0.0% to 100.0% of swing) | warning | add margin of 41 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxbn_2 | D | GATE_N-D hold_rising/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q keeps the captured value: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 4 of 9 grid points (output moves 0.0% to 100.0% of swing) | warning | add margin of 109 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxbn_2 | D | GATE_N-D setup_rising/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q reaches the new value and keeps it after the latch closes, with D to Q, measured from the D edge, at most 10% longer than while the latch is transparent (one ample-margin run for each D slew) | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 5 of 9 grid points (delay pushout -1.2% to 26.3%, the output edge never came in 3 run(s)) | warning | add margin of 83 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxbn_2 | D | GATE_N-D setup_rising/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q reaches the new value and keeps it after the latch closes, with D to Q, measured from the D edge, at most 10% longer than while the latch is transparent (one ample-margin run for each D slew) | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 6 of 9 grid points (delay pushout -0.0% to 3.9%, the output edge never came in 3 run(s)) | warning | add margin of 78 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxbn_2 | GATE_N | GATE_N-GATE_N min_pulse_width/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: the open pulse lets D through, both ways: Q completes its transition to within 10% of swing with the enable to Q delay at most 10% longer than with a wide pulse, and keeps the new value after the latch closes; the entry is the larger width | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 2 of 3 grid points (delay pushout -0.0% to 0.2%, the output edge never came in 1 run(s)) | warning | add margin of 25 ps to this check, or use Ogrin's table | 6 simulations at the shipped values |
| sky130_fd_sc_hd__dlxbn_2 | Q | D-Q combinational cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +23.0% against Ogrin, worst +120.6 ps (+12.3%) at (1500 ps, 293.894 fF) | warning | allow 121 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | D-Q combinational cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +34.0% against Ogrin, worst +172.0 ps (+55.0%) at (1500 ps, 12.122 fF) | warning | allow 172 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | D-Q combinational fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +22.7% against Ogrin, worst +66.4 ps (+10.6%) at (10 ps, 293.894 fF) | warning | allow 67 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | D-Q combinational rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +7.0% against Ogrin, worst -54.2 ps (-3.5%) at (122.474 ps, 293.894 fF) | warning | allow 55 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | GATE_N-Q falling_edge cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +26.6% against Ogrin, worst +148.1 ps (+14.2%) at (1500 ps, 293.894 fF) | warning | allow 149 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | GATE_N-Q falling_edge cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +31.8% against Ogrin, worst +173.1 ps (+27.3%) at (1500 ps, 12.122 fF) | warning | allow 174 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | GATE_N-Q falling_edge fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +23.0% against Ogrin, worst +65.7 ps (+10.5%) at (650.743 ps, 293.894 fF) | warning | allow 66 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q | GATE_N-Q falling_edge rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +6.9% against Ogrin, worst -52.0 ps (-3.4%) at (282.311 ps, 293.894 fF) | warning | allow 52 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | D-Q_N combinational cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +30.9% against Ogrin, worst +190.9 ps (+22.2%) at (1500 ps, 313.12 fF) | warning | allow 191 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | D-Q_N combinational cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +18.5% against Ogrin, worst +99.5 ps (+18.2%) at (1500 ps, 0.5 fF) | warning | allow 100 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | D-Q_N combinational fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +14.3% against Ogrin, worst +24.4 ps (+3.7%) at (650.743 ps, 313.12 fF) | warning | allow 25 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | D-Q_N combinational rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median -1.5% against Ogrin, worst -159.3 ps (-9.6%) at (650.743 ps, 313.12 fF) | warning | allow 160 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | GATE_N-Q_N falling_edge cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +32.3% against Ogrin, worst +190.7 ps (+16.2%) at (1500 ps, 313.12 fF) | warning | allow 191 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | GATE_N-Q_N falling_edge cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +22.2% against Ogrin, worst +126.5 ps (+20.7%) at (1500 ps, 0.5 fF) | warning | allow 127 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | GATE_N-Q_N falling_edge fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +14.2% against Ogrin, worst +23.5 ps (+3.5%) at (10 ps, 313.12 fF) | warning | allow 24 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxbn_2 | Q_N | GATE_N-Q_N falling_edge rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median -1.5% against Ogrin, worst -158.9 ps (-9.6%) at (10 ps, 313.12 fF) | warning | allow 159 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D hold_falling/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q keeps the captured value: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 7 of 9 grid points (output moves 0.1% to 100.0% of swing) | warning | add margin of 8 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D hold_falling/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q keeps the captured value: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 0 of 9 grid points (output moves 100.0% to 100.2% of swing) | warning | add margin of 135 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | D | GATE-D setup_falling/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: Q reaches the new value and keeps it after the latch closes, with D to Q, measured from the D edge, at most 10% longer than while the latch is transparent (one ample-margin run for each D slew) | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 3 of 9 grid points (delay pushout 0.8% to 16.6%, the output edge never came in 4 run(s)) | warning | add margin of 25 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +23.1% against Ogrin, worst +95.8 ps (+9.8%) at (1500 ps, 160.227 fF) | warning | allow 96 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +30.2% against Ogrin, worst +164.4 ps (+67.5%) at (1500 ps, 0.5 fF) | warning | allow 165 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +17.6% against Ogrin, worst +43.3 ps (+6.4%) at (10 ps, 160.227 fF) | warning | allow 44 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | D-Q combinational rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median -4.1% against Ogrin, worst -198.5 ps (-11.8%) at (1500 ps, 160.227 fF) | warning | allow 199 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +52.1% against Ogrin, worst +228.8 ps (+30.8%) at (1500 ps, 160.227 fF) | warning | allow 229 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +34.1% against Ogrin, worst +198.1 ps (+71.8%) at (1500 ps, 0.5 fF) | warning | allow 199 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +17.8% against Ogrin, worst +43.4 ps (+6.4%) at (10 ps, 160.227 fF) | warning | allow 44 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlxtp_1 | Q | GATE-Q rising_edge rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median -4.1% against Ogrin, worst -195.6 ps (-11.6%) at (53.133 ps, 160.227 fF) | warning | allow 196 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | CLK | CLK-CLK min_pulse_width/fall_constraint | tt_100C_1v80 | criterion | Ogrin's test: latch opposite to GATE, both ways: GCLK completes its fall with at most 10% pushout and the next CLK rise gives no GCLK movement past 10% (disabling), or the next CLK rise gives the full rise with at most 10% pushout and GCLK ends high (enabling); the entry is the larger width | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 2 of 3 grid points (delay pushout -0.2% to 10.7%, output moves 0.0% to 100.0% of swing) | warning | add margin of 13 ps to this check, or use Ogrin's table | 6 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/fall_constraint | tt_100C_1v80 | criterion | Ogrin's test: the GCLK pulse is unchanged: GCLK is above 90% of swing from the ample run's 90% time plus 10% until CLK falls, and ends low | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 6 of 9 grid points (output moves 3.0% to 100.0% of swing) | warning | add margin of 30 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/rise_constraint | tt_100C_1v80 | criterion | Ogrin's test: the absent GCLK pulse stays absent: GCLK never rises past 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 3 of 9 grid points (output moves 0.1% to 107.7% of swing) | warning | add margin of 111 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/fall_constraint | tt_100C_1v80 | criterion | Ogrin's test: GCLK stands: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 3 of 9 grid points (output moves 0.8% to 102.3% of swing) | warning | add margin of 97 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/rise_constraint | tt_100C_1v80 | criterion | Ogrin's test: GCLK gives the full pulse (it reaches 90% of swing and ends low), with CLK to GCLK at most 10% longer than with ample margin | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 5 of 9 grid points (delay pushout -0.5% to 41.6%) | warning | add margin of 90 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_fall | tt_100C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +22.9% against Ogrin, worst +121.5 ps (+12.6%) at (1500 ps, 161.143 fF) | warning | allow 122 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_rise | tt_100C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +21.2% against Ogrin, worst +71.8 ps (+51.1%) at (1500 ps, 0.5 fF) | warning | allow 72 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational fall_transition | tt_100C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +22.0% against Ogrin, worst +60.1 ps (+7.8%) at (23.051 ps, 161.143 fF) | warning | allow 61 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational rise_transition | tt_100C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +4.6% against Ogrin, worst -82.2 ps (-5.2%) at (282.311 ps, 161.143 fF) | warning | allow 83 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |

Information only, by topic:

| topic | findings | corners | cells | evidence |
|---|---:|---|---|---|
| clock_gate_clock_pin | 4 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80 | sky130_fd_sc_hd__dlclkp_1 | confirmed by simulation |
| clock_gate_enable_pin | 4 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80 | sky130_fd_sc_hd__dlclkp_1 | confirmed by simulation |
| clock_gate_out_pin | 4 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80 | sky130_fd_sc_hd__dlclkp_1 | confirmed by simulation |
| clock_gating_integrated_cell | 4 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80 | sky130_fd_sc_hd__dlclkp_1 | confirmed by simulation |
| criterion | 6 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80 | sky130_fd_sc_hd__dlclkp_1, sky130_fd_sc_hd__dlxtp_1 | 6 simulations at the shipped values; 9 simulations at the shipped values |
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
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: Ogrin measures CLK-CLK min_pulse_width rise_constraint; the shipped corner has no such table
- tt_025C_1v80: clkinv_1 is not audited: the audit covers clock-gate, latch and scan arcs
- tt_025C_1v80: sky130_fd_sc_hd__dlclkp_1: Ogrin measures CLK-CLK min_pulse_width rise_constraint; the shipped corner has no such table
- tt_025C_1v80: 43 tables agree with the corner's written library at every shipped point
- tt_100C_1v80: clkinv_1 is not audited: the audit covers clock-gate, latch and scan arcs
- tt_100C_1v80: sky130_fd_sc_hd__dlclkp_1: Ogrin measures CLK-CLK min_pulse_width rise_constraint; the shipped corner has no such table
- tt_100C_1v80: 9 tables agree with the corner's written library at every shipped point
