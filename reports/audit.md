# Shipped Liberty audit

Written by `ogrin audit` (src/audit/report.rs) into build/audit/summary.md from the audit.json of every corner audited so far; each row names the run that made it.

Every error is the shipped value minus our own at the same index point and corner. Delay and slew errors are relative to our own value and are left out where it is under 10 ps (counted as without figure). Setup, hold and pulse width errors are in ps.

| corner | run | class | entries | without figure | median abs error | signed median | worst | worst at |
|---|---|---|---:|---:|---:|---:|---:|---|
| ff_n40C_1v95 | ci-4c0f043-2026-12-20 | clock gate | 196 | 3 | 15.2% | +7.5% | +63.5% | sky130_fd_sc_hd__dlclkp_1 CLK-GCLK combinational cell_rise (1500 ps, 0.5 fF) |
| ff_n40C_1v95 | ci-4c0f043-2026-12-20 | setup | 18 | 0 | 39.30 ps | -39.30 ps | -109.72 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE setup_rising rise_constraint (1500 ps, 10 ps) |
| ff_n40C_1v95 | ci-4c0f043-2026-12-20 | hold | 18 | 0 | 22.61 ps | +12.84 ps | +63.24 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE hold_rising fall_constraint (1500 ps, 1500 ps) |
| ff_n40C_1v95 | ci-4c0f043-2026-12-20 | pulse width | 3 | 0 | 526.42 ps | +526.42 ps | +1821.19 ps | sky130_fd_sc_hd__dlclkp_1 CLK-CLK min_pulse_width fall_constraint (1500 ps) |
| ss_100C_1v60 | full-4c0f043-2026-12-20 | clock gate | 196 | 0 | 34.7% | +34.7% | +111.4% | sky130_fd_sc_hd__dlclkp_1 CLK-GCLK combinational fall_transition (79.37 ps, 0.5 fF) |
| ss_100C_1v60 | full-4c0f043-2026-12-20 | setup | 18 | 0 | 201.74 ps | -77.39 ps | +568.07 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE setup_rising rise_constraint (10 ps, 5000 ps) |
| ss_100C_1v60 | full-4c0f043-2026-12-20 | hold | 18 | 0 | 195.72 ps | +39.56 ps | -552.46 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE hold_rising rise_constraint (10 ps, 5000 ps) |
| ss_100C_1v60 | full-4c0f043-2026-12-20 | pulse width | 3 | 0 | 3063.44 ps | +3063.44 ps | +6732.47 ps | sky130_fd_sc_hd__dlclkp_1 CLK-CLK min_pulse_width fall_constraint (5000 ps) |
| tt_025C_1v80 | ci-4c0f043-2026-12-20 | clock gate | 196 | 0 | 17.3% | +17.3% | +63.7% | sky130_fd_sc_hd__dlclkp_1 CLK-GCLK combinational fall_transition (10 ps, 0.5 fF) |
| tt_025C_1v80 | ci-4c0f043-2026-12-20 | setup | 18 | 0 | 47.11 ps | -36.17 ps | -122.91 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE setup_rising rise_constraint (1500 ps, 10 ps) |
| tt_025C_1v80 | ci-4c0f043-2026-12-20 | hold | 18 | 0 | 34.87 ps | +3.96 ps | -113.43 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE hold_rising rise_constraint (10 ps, 1500 ps) |
| tt_025C_1v80 | ci-4c0f043-2026-12-20 | pulse width | 3 | 0 | 481.43 ps | +481.43 ps | +1822.00 ps | sky130_fd_sc_hd__dlclkp_1 CLK-CLK min_pulse_width fall_constraint (1500 ps) |
| tt_100C_1v80 | ci-4c0f043-2026-12-20 | clock gate | 196 | 0 | 20.9% | +20.9% | +70.3% | sky130_fd_sc_hd__dlclkp_1 CLK-GCLK combinational fall_transition (23.051 ps, 0.5 fF) |
| tt_100C_1v80 | ci-4c0f043-2026-12-20 | setup | 18 | 0 | 41.35 ps | -22.92 ps | +99.47 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE setup_rising rise_constraint (10 ps, 1500 ps) |
| tt_100C_1v80 | ci-4c0f043-2026-12-20 | hold | 18 | 0 | 28.40 ps | +0.33 ps | -110.49 ps | sky130_fd_sc_hd__dlclkp_1 CLK-GATE hold_rising rise_constraint (10 ps, 1500 ps) |
| tt_100C_1v80 | ci-4c0f043-2026-12-20 | pulse width | 3 | 0 | 531.68 ps | +531.68 ps | +1943.77 ps | sky130_fd_sc_hd__dlclkp_1 CLK-CLK min_pulse_width fall_constraint (1500 ps) |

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
| sky130_fd_sc_hd__dlclkp_1 | CLK | CLK-CLK min_pulse_width/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: latch opposite to GATE, both ways: GCLK completes its fall with at most 10% pushout and the next CLK rise gives no GCLK movement past 10% (disabling), or the next CLK rise gives the full rise with at most 10% pushout and GCLK ends high (enabling); the entry is the larger width | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 2 of 3 grid points (delay pushout -0.4% to 13.2%, output moves 0.0% to 100.0% of swing) | warning | add margin of 25 ps to this check, or use Ogrin's table | 6 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: the GCLK pulse is unchanged: GCLK is above 90% of swing from the ample run's 90% time plus 10% until CLK falls, and ends low | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 6 of 9 grid points (output moves 2.5% to 100.0% of swing) | warning | add margin of 23 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE hold_rising/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: the absent GCLK pulse stays absent: GCLK never rises past 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 3 of 9 grid points (output moves 0.1% to 108.2% of swing) | warning | add margin of 114 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/fall_constraint | tt_025C_1v80 | criterion | Ogrin's test: GCLK stands: it never moves by more than 10% of swing | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 3 of 9 grid points (output moves 0.7% to 102.9% of swing) | warning | add margin of 116 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GATE | CLK-GATE setup_rising/rise_constraint | tt_025C_1v80 | criterion | Ogrin's test: GCLK gives the full pulse (it reaches 90% of swing and ends low), with CLK to GCLK at most 10% longer than with ample margin | shipped with violation_delay_degrade_pct 10%; at the shipped values Ogrin's test passes at 4 of 9 grid points (delay pushout -0.4% to 53.1%, the output edge never came in 1 run(s)) | warning | add margin of 123 ps to this check, or use Ogrin's table | 9 simulations at the shipped values |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_fall | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +18.3% against Ogrin, worst +108.3 ps (+11.1%) at (1500 ps, 152.903 fF) | warning | allow 109 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational cell_rise | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +18.9% against Ogrin, worst +82.2 ps (+54.2%) at (1500 ps, 0.5 fF) | warning | allow 83 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational fall_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +20.9% against Ogrin, worst +49.1 ps (+7.6%) at (282.311 ps, 152.903 fF) | warning | allow 50 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
| sky130_fd_sc_hd__dlclkp_1 | GCLK | CLK-GCLK combinational rise_transition | tt_025C_1v80 | table | within 5% or 2 ps of Ogrin's value at every shipped point | median +1.1% against Ogrin, worst -118.3 ps (-7.3%) at (282.311 ps, 152.903 fF) | warning | allow 119 ps of uncertainty on paths through this arc, or use Ogrin's table | 49 shipped grid points against Ogrin's simulations |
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
| criterion | 3 | ff_n40C_1v95, ss_100C_1v60 | sky130_fd_sc_hd__dlclkp_1 | 6 simulations at the shipped values; 9 simulations at the shipped values |
| statetable and state_function | 4 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80 | sky130_fd_sc_hd__dlclkp_1 | confirmed by simulation |
| timing_type | 8 | ff_n40C_1v95, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80 | sky130_fd_sc_hd__dlclkp_1 | confirmed by simulation |

## Notes

- ff_n40C_1v95: clkinv_1 is not audited: the audit covers clock-gate, latch and scan arcs
- ff_n40C_1v95: sky130_fd_sc_hd__dlclkp_1: Ogrin measures CLK-CLK min_pulse_width rise_constraint; the shipped corner has no such table
- ff_n40C_1v95: 9 tables agree with the corner's written library at every shipped point
- ss_100C_1v60: clkinv_1 is not audited: the audit covers clock-gate, latch and scan arcs
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: CLK-CLK min_pulse_width fall_constraint is not in build/liberty/ogrin__ss_100C_1v60.lib (left out or not written); its own values were measured at the shipped points
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: CLK-GATE setup_rising rise_constraint is not in build/liberty/ogrin__ss_100C_1v60.lib (left out or not written); its own values were measured at the shipped points
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: CLK-GATE setup_rising fall_constraint is not in build/liberty/ogrin__ss_100C_1v60.lib (left out or not written); its own values were measured at the shipped points
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: CLK-GATE hold_rising rise_constraint is not in build/liberty/ogrin__ss_100C_1v60.lib (left out or not written); its own values were measured at the shipped points
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: CLK-GATE hold_rising fall_constraint is not in build/liberty/ogrin__ss_100C_1v60.lib (left out or not written); its own values were measured at the shipped points
- ss_100C_1v60: sky130_fd_sc_hd__dlclkp_1: Ogrin measures CLK-CLK min_pulse_width rise_constraint; the shipped corner has no such table
- ss_100C_1v60: 4 tables agree with the corner's written library at every shipped point
- tt_025C_1v80: clkinv_1 is not audited: the audit covers clock-gate, latch and scan arcs
- tt_025C_1v80: sky130_fd_sc_hd__dlclkp_1: Ogrin measures CLK-CLK min_pulse_width rise_constraint; the shipped corner has no such table
- tt_025C_1v80: 9 tables agree with the corner's written library at every shipped point
- tt_100C_1v80: clkinv_1 is not audited: the audit covers clock-gate, latch and scan arcs
- tt_100C_1v80: sky130_fd_sc_hd__dlclkp_1: Ogrin measures CLK-CLK min_pulse_width rise_constraint; the shipped corner has no such table
- tt_100C_1v80: 9 tables agree with the corner's written library at every shipped point
