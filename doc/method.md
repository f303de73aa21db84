# Characterisation method

Ogrin measures every table from its own ngspice runs on the kit's plain netlist
(libs.ref/sky130_fd_sc_hd/spice) with the combined device models, loaded once a worker through
`.lib combined/sky130.lib.spice <process>`. Only the header (units, thresholds, slew derate, operating
conditions) and the index values of each shipped table are read from the shipped corner. Every number
in a written table comes from a run of this project.

## Benches and jobs

A bench holds one cell and one process section: the cell's own subcircuit, a PWL source on every input,
a capacitor on every output, and the supply `vvpwr` (VPWR and VPB) with `vvgnd` (VGND and VNB). A job
sets the whole state of the session before each transient:

| line | sets |
|---|---|
| `delete all` | clears the save list |
| `option temp=T`, `option reltol=R` | temperature and tolerance |
| `alter vvpwr = V` | supply |
| `alter @vPIN[pwl] = [...]` | every input waveform |
| `alter cload_PIN = C` | every load |
| `save ...`, `tran ...` | probed nodes and the transient |

The worker streams only the saved vectors through SendInitData and SendData, and returns crossing times
at ten levels (10%, the slew and delay thresholds and 90% of the supply) and the minimum, maximum and
integral in named windows. A job fails on any ngspice error or warning during it. The kit's BSIM4 bins
print the same parameter-check warnings ("Eta0 is negative") at every circuit setup, so each worker
learns them from one operating point after the load and fails a job on any warning outside that set.
Answers travel and are cached as JSON, read with serde_json's exact float round trip, so that a search
reads the same bits from the cache as from a fresh run. Without it a figure could come back one unit in
the last place off, which moved a secant search by 0.001 ps and made the audit's written-library check
fail on a clean clone (run ci-80bf12e-2026-12-20).

## Transient settings

The input edge is a straight ramp of full-swing time transition x slew_derate / (upper - lower), as
the written normalized_driver_waveform states. The tolerance and the largest step were fixed by the
step study in reports/transient_study.md (run ci-667a02f-2026-12-19): delay and slew of both cells at
the smallest and largest slew and load of tt_025C_1v80, on a ladder where each rung tightens reltol
tenfold and halves the largest step, both its share of the shortest input ramp and its floor. The
coarsest rung whose every figure moves by at most 0.5% or 0.2 ps on the next rung is taken:

| setting | value |
|---|---|
| method | gear |
| reltol | 1e-6 |
| largest step | 0.25 of the shortest input ramp, at least 40 ps |
| print step | 0.1 of the shortest input ramp |
| abstol, vntol, trtol | 1e-13, 1e-7, 1 |

On the chosen rung no figure moves by more than 0.48 of the criterion on the next one. One rung
coarser (reltol 1e-5, half the ramp, 80 ps) the 1.5 ns, 0.5 fF point of dlclkp_1 moves by 1.5 times
the criterion, and on the coarsest rung (reltol 1e-4) by 9.4 times.

## Settling allowance

Every plan leaves each input edge room for the cell to answer before the next edge starts. The room
follows the cell, the corner and the point. Before any table of a cell is measured at a corner, the
delay plans of every delay arc and side state run at the smallest slew and load of the arc's grid and
at the largest, with ample room (the ramp plus 5 ns plus 160 ns/pF of load). Each run gives the
time from the start of each input ramp to the output's last crossing of 10% or 90% of swing, the point
after which it stays within 10% of its rail. An output still moving in the last fifth of the room fails
the run with the cell, corner, arc, state and point named (src/characterize/settling.rs).

The response is modelled as half the ramp, where the cell switches, plus an intrinsic time t0 and a
load term R x load. The slowest response past half its ramp at each end of the grid gives the straight
line through both ends, and a line that would fall with load is held flat at the slower end. Each
point's allowance is its whole ramp plus 5 x t0 plus 1.5 x R x load, so neither end's allowance falls
below what it measured, and the whole ramp covers the internal delay that grows with a slow input. The
intrinsic margin is the larger one because near a setup or hold limit the stored node resolves slowly.
The second bench of the dlclkp_1 GATE hold (rise) at tt_025C_1v80 and 10 ps slews, with its CLK high
for the ramp plus 0.10, 0.15, 0.20, 0.25 and 0.45 ns, gives a limit of -41.41, -39.22, -38.75, -38.59
and -38.59 ps (commit 6c2be75, tests/cases/benches/dlclkp_1_hold_rise.sp with its settling term
varied), so CLK must stay high for about 3.5 times the intrinsic time of about 70 ps. A margin of 1.5
on the whole response had given -40.63 ps, 2 ps short. A plan gives every edge its allowance from the
start of its ramp. An input that must move once an edge has ended and the cell has answered it (the
clock gate's GATE while CLK is high) moves the whole ramp plus t0 + R x load after that edge starts.
Half the ramp is not enough there, because at the slow corners' 5 ns CLK slews GATE would fall inside
the latch's hold window and the wide-pulse reference of the low pulse lost its GCLK fall (run
full-dd27943-2026-12-20-1). A delay run whose output has not finished its edge before the next input edge
still fails. The run record gives each cell's line and its two measured ends.

One allowance for the whole grid would lengthen the short transients. 5 ns everywhere at tt costs 29%
more analysis time over dlclkp_1's 7 x 7 grid, and twice as much at 10 ps and 0.5 fF. The allowance
before this rule was 0.4 ns plus the ramp plus 40 ns/pF, the same for every cell and corner. It left
453 ps where dlxbn_2's Q_N answers a D rise about 480 ps after the edge at ss_100C_1v60, and at
ss_n40C_1v35, 1v40 and 1v44 GCLK had not finished its rise before CLK fell.

## Delay and slew

Each delay arc is measured in every side state the cell's function allows, and the table entry is the
slowest state that gives each output edge, with that state's own slew. The output crossing is searched
from the start of the input ramp, so a negative delay is kept (clkinv_1 at ff_n40C_1v95 has one at
1.5 ns and 0.5 fF). The measured output carries the table's load and every other output the smallest
load of the grid, and a job that leaves an input undriven or an output load unset is refused, so that
nothing carries over from a worker's previous job.

| cell | arc | side states | transient |
|---|---|---|---|
| clkinv_1 | A to Y | one | A rises and falls |
| dlclkp_1 | CLK to GCLK | GATE held high; GATE falling while CLK is high | CLK rises and falls |
| dlxtp_1, dlxbn_2 | D to Q (and Q_N), transparency | latch held open | D rises and falls |
| dlxtp_1, dlxbn_2 | enable to Q (and Q_N) | D high while closed (Q rises); D low while closed (Q falls) | the open latch takes the old D, closes, D moves, the latch opens |

The timing_sense and timing_type of each arc come from what the output did, never from the shipped
file. For every measured input edge the output's first 50% crossing after the edge starts gives its
direction. An output that follows its input is positive_unate, one that opposes it negative_unate, and
one that does both non_unate, and an arc whose output never moves fails. An enable arc is a
rising_edge or falling_edge arc by the one enable edge that moves the output. Both are taken at the
grid's smallest slew and load and again at its largest, and an arc that answers differently at the two
points fails with both named. The run record gives
the simulated type and sense of every arc. At tt_025C_1v80 the D to Q arcs are positive_unate, D to
Q_N negative_unate, and GATE to Q (rising_edge) and GATE_N to Q and Q_N (falling_edge) non_unate.

After the shipped grid, every cell's centre is simulated directly (geometric midpoint for load). Where
interpolation misses it by more than half the bound (2.5% or 1 ps), the two edge midpoints tell which
axis bends, and that axis gains the midpoint, up to 4 index values an axis. Then 10 points that the
grid never saw, drawn with seed 1, give the worst error. It must be within 5% or 2 ps, whichever is
larger, or the arc is left out of the corner's library and listed.

A bend that falls between a cell's centre and its corners is seen only by the unseen points. When
they miss and index values remain, the cell holding each missed point is refined as above, and a fresh
set of points is drawn with the next seed, at most twice. The error reported, and judged, is always
that of the last set, which the grid never saw.

## Constraints

Searches end on a bracket of 0.25 ps and return its passing end. A search starts from a guess and a
half-width that the table's own entries predict (src/characterize/predict.rs). It tests the guess, then
steps by the half-width toward the other verdict, doubling the step up to 14 times, and fails with the
table and its point when no step changes the verdict. Ten doublings of a 2 ps half-width reach 2 ns,
which was short at ss_n40C_1v35 and ss_n40C_1v40, where the dlxtp_1 setup (rise) at 5 ns slews lies more
than 2 ns below the value its neighbours predict (run full-dd27943-2026-12-20-1); 14 reach 33 ns. A good prediction so costs two transients and a
bisection of the half-width, one transient fewer than testing both ends of a bracket around the guess.

| entry | guess | half-width, its own error |
|---|---|---|
| first fill, row and column known with the entry where they meet | the parallelogram through the three | the twist that the table's last parallelogram showed, over this cell's area (2 ps before any) |
| first fill, two entries along the row or column | the line through them | the step that line predicts |
| first fill, one entry or none | that entry, or the plan's cold guess | 40 ps |
| first point of an inserted line | second order interpolation of the grid before the insertion (three index values an axis) | its distance from the first order |
| later points of the line | first order moved by the error the line's last point showed | the change of that error over the last two points (0.5 ps after one) |
| where two inserted lines cross, found after the lines | the mean of the interpolations along each axis between its neighbours | a quarter of their disagreement |

No half-width is narrower than the resolution. An entry that is the worst of several states searches
first the state that was worst at the nearest entry of its table already found, with the distance
taken on log slew axes, and the first state where none is found. Each further state is tested once at
the worst value so far and searched above it only where it fails there, so the entry is the worst
state whichever is searched first. Entries searched in parallel take their first state only from
entries found before their batch or earlier on their own line, so that a run repeats. The run record
counts, for each table, the further states searched in full and those settled by one transient.

Tests that judge a level (GCLK must stand) are bisected, because GCLK regenerates and the figure is
close to a step. Tests that judge a pushout (the enabling setup and both pulse widths) give the pushout
less its 10% allowance, which is continuous on the passing side. Their bracket is cut at the secant's
root (through both ends, or through the last two passing points where the failing end gave no edge),
moved 0.1 ps to the passing side, and halved whenever two cuts have not halved it (measure/search.rs).
One ample-margin run serves every entry of one CLK slew, because CLK to GCLK starts from the clock edge.

The ample-margin run gives GATE the same history as the search's runs. For the enabling setup GATE
rises the reference margin before CLK (see below). Until commit f43a708 the ample run held GATE high
from the operating point instead. That
leaves the node between the two series nMOS of the NAND ahead of GCLK's inverter at 1.37 V, against
1.12 V 1 ns after a GATE edge, because after an edge it charges only slowly. CLK to GCLK therefore came
out slower than after any GATE edge (61.71 ps against 61.17 ps on the second bench below, at 10 ps
slews), the 10% pushout allowance grew with it, and the search accepted setup values that were too
short. At CLK and GATE slews of 255 ps the written tt_025C_1v80 setup moved from 116.59 ps (run
ci-667a02f-2026-12-19) to 119.34 ps (run ci-a4b3c78-2026-12-20), where an independent bench had found
118.65 ps. The runs with a GATE edge are the right reference, because the pass test compares the same
stimulus at two margins. The hold on the disabling side keeps GATE high until after the clock edge in
every run, so its ample run holds GATE high too.

| table | initial state | a point passes when |
|---|---|---|
| setup_rising, rise (enabling) | latch holds 0 | GCLK gives the full pulse, with CLK to GCLK at most 10% longer than with ample margin |
| setup_rising, fall (disabling) | latch holds 1 | GCLK stands: it never moves by more than 10% of swing |
| hold_rising, rise | latch holds 0 | the absent pulse stays absent: GCLK never rises past 10% of swing |
| hold_rising, fall | latch holds 1 | GCLK is above 90% of swing from the ample run's 90% time plus 10% until CLK falls, and ends low |
| min_pulse_width, rise (high pulse) | latch holds 1 | GCLK completes its rise to within 10% of swing, with CLK to GCLK at most 10% longer than with a wide pulse |
| min_pulse_width, fall (low pulse) | latch opposite to GATE, both ways | disabling: GCLK completes its fall with at most 10% pushout and does not move past 10% at the next CLK rise; enabling: the next CLK rise gives the full GCLK pulse with at most 10% pushout. The entry is the larger width |

The latches are judged on Q, the output that follows the stored node. Their setup and hold are taken
on the closing edge (GATE fall of dlxtp_1, GATE_N rise of dlxbn_2), with the latch open from the
operating point and D at its old level.

| table | a point passes when |
|---|---|
| setup, rise and fall | Q reaches the new value and keeps it after the latch closes, with D to Q (D 50% to Q 50%) at most 10% longer than in the ample-margin run of the same D slew |
| hold, rise and fall | Q keeps the captured value: it never moves by more than 10% of swing over the run |
| min_pulse_width (GATE high, GATE_N low) | with D moved while the latch was closed, both ways, the open pulse takes Q to within 10% of swing with the enable to Q delay at most 10% longer than with a wide pulse, and Q keeps the new value after the latch closes. The entry is the larger width |

Q keeps the new value when it never comes back by more than 10% of swing between the later of its own
90% crossing and the end of the closing edge, and the end of the run. A glitch after the close fails
even when Q recovers before the end. Near the limit Q is still moving when the latch closes, so its
own edge is not counted.

The setup reference is the transparent latch's D to Q, so its ample-margin run depends on the D slew
and not on the enable's. One such run serves every entry of one D slew. D's 50% point lies the
reference margin ahead of the closing edge's, and the closing edge takes the fastest enable slew, long
after Q has settled. Because D moves at the same time from the start
of every run, doubling the margin leaves the written setup where it was. tests/review.rs allows 0.25 ps,
and on commit ba598a1 the dlxtp_1 setup at 10 ps slews came out at 142.285 ps (rise) and 36.256 ps
(fall) with both margins. A latch setup judged by enable to Q instead tracks the chosen margin, which is design-review
finding 1. Hold and the pulse width need no D to Q reference, and the pulse width's wide-pulse run
depends on the enable slew.

sdlclkp_4's latch takes GATE or SCE, so SCE is judged exactly as GATE is, with GATE held low, and GATE
with SCE held low. Its CLK to GCLK is measured in a third side state besides the two of dlclkp_1, with
SCE high and GATE low, and the table takes the slowest.

The flip-flop sdfxtp_1 is constrained on every pin that its next state names (D, SCD and SCE), in the
side states in which the next state follows the pin: D with SCE low and SCD at either level, SCD with
SCE high and D at either level, and SCE with D and SCD at opposite levels, both ways. The entry is the
worst of them. Every run first stores a value with a clock pulse at the fastest constrained slew,
released a settling allowance later, and the pin's edge and the capturing edge start no earlier than
a settling allowance after that release. Moved as soon as the release had ended, the pin met a master
latch that was still settling, and every setup and hold table of sdfxtp_1 bent where the release
stopped or started to decide the timing (near a CLK slew of 170 ps at 10 ps pin slews); nine of its
twelve tables at tt_025C_1v80 missed by 4.7 to 13.0 ps with the index limits spent (run
scan-a751097-2026-12-21-1). For setup the stored value is the opposite of what the capturing edge should
take. For hold it is the captured value itself, so Q must not move at all, and also the other value,
stored with the pin at its new level before the pin goes back a settling allowance ahead of the
capturing edge. The sign-off found the cell still failing 5% inside entries that started from the
captured value alone, in 11 of the 18 hold tables of the three scan corners at the grid point it
simulates (libraries of run scan-c1dff23-2026-12-21-1), so a hold entry is the worst of both. CLK to Q is measured through
D and through SCD, each with the other data pin at both levels, and the table takes the slowest.

| table | a point passes when |
|---|---|
| setup_rising, rise and fall | Q reaches the captured value within 10% of swing and stays there, with CLK to Q at most 10% longer than with ample margin |
| hold_rising, rise and fall | from the captured value, which the earlier pulse stored, Q never moves by more than 10% of swing from the end of that pulse to the end of the run; from the other value, stored by the earlier pulse with the pin at its new level, Q reaches the captured value within 10% of swing and stays there. The entry is the worst of both |
| min_pulse_width, rise (high pulse) | with D moved while CLK was low, both ways, the pulse takes Q to the new value within 10% of swing and Q stays there, with CLK to Q at most 10% longer than with a wide pulse |
| min_pulse_width, fall (low pulse) | with D moved while CLK was high, both ways, the next CLK rise takes Q to the new value, with CLK to Q at most 10% longer than after a wide low pulse |

The setup reference puts the pin's 50% point the reference margin ahead of the capturing edge's (below),
with the pin at the fastest constrained slew, so one run serves every entry of one CLK slew and side
state. The wide pulse of a pulse width is the reference margin wide.

Each kind of sequential cell keeps its stimulus plans and pass tests in a module of its own
(src/characterize/constraint/clock_gate.rs, latch.rs and ff.rs) behind one interface, and the searches,
checks and refinement are shared.

### Reference margin

Every reference run of a pushout test (the clock gate's enabling setup and both pulse widths, the
latch setup and pulse width, the flip-flop's setup and both pulse widths) follows one rule at every
corner. The constrained edge's 50% point lies
3.00 ns ahead of the related edge's 50% point, and a wide pulse is 3.00 ns wide. Where half the
constrained edge's ramp plus its own settling allowance is longer, that is used instead, as at a 1.5 ns
slew at tt_025C_1v80 (a 2.5 ns ramp). The reference of a pushout test is not settled on a nanosecond
scale in every cell. With an independent bench at tt_025C_1v80, CLK and GATE slews of 255 ps and
0.5 fF, dlclkp_1's CLK to GCLK is 110.783 ps with GATE 0.87 ns ahead, 111.002 ps at 3.00 ns,
111.159 ps at 11.0 ns and 111.687 ps with GATE held high. The enabling setup moves from 119.38 ps to
118.65 ps to 118.16 ps with it, about 3.3 ps for each ps of reference delay. The margin is therefore
one constant (REFERENCE_MARGIN in src/characterize/constraint/mod.rs), and every second bench that
checks a pushout figure uses it.
Before this rule the margin was twice the settling allowance of the fastest constrained edge (0.87 ns at
tt_025C_1v80).

A run whose output edge never came is a failure only where its window, from the related edge's 50%
point to the end of the run, is at least as long as the reference run took to reach 90% of swing plus
the 10% pushout. A shorter window can not tell a late edge from a missing one, so the run is an error
and the point fails to measure rather than counting as a finding. At ss_100C_1v60 the audit had counted
such runs as failures of the shipped value (5 of the 9 runs of the dlxtp_1 setup (fall) and 2 of the
clock gate's enabling setup, run full-035d356-2026-12-20-2).

A pulse narrower than its ramps keeps the index slope and is clipped into a triangle whose peak is
V x (1/2 + W / 2R), so its 50% width is W and its PWL times always increase. The written widths are set
by the cell; Ogrin applies no floor at R.

Constraint tables gain index values against 3 ps absolute, with at most 12 inserted values an axis for
setup and hold and 15 for pulse width, so a shipped 3 x 3 grid may reach 15 values an axis. The limit
is a count, never a time. With the midpoints held to half the bound, nine values an axis left twelve
setup and hold tables of the scan flip-flop and clock gate missing by 1.7 to 3.8 ps and three more of
sdfxtp_1 at ff_n40C_1v95 by 15 to 23 ps, and twelve left three pulse-width tables of sdlclkp_4 missing
(run scan-9b2f32f-2026-12-21-1); with 12 and 15, seven SCE setup and hold tables of sdfxtp_1 still miss
their midpoints by 2.00 to 3.08 ps, besides three tables of sdfxtp_1 at ff_n40C_1v95 by 13 to 16 ps and
sdlclkp_4's low pulse width at tt_025C_1v80 by 4.78 ps (run scan-c28317f-2026-12-21-1). The scan library
has not been written again under the quarter points (see Budget). The
shipped bends at ss are up to 180 ps along the clock-slew axis; six dlclkp_1 tables at ss_100C_1v60
missed by 8 to 25 ps with 5 and 8 values spent (run full-035d356-2026-12-20-1), and whether the limits
fit the ss corners under the present check has not been measured. A point needs no full search to be
checked. With the interpolated value V and the share S of the bound that the point must hold, it holds
when the pass test passes at V + S and fails at V - S, two transients, since a search's passing and
failing sides are monotonic by the same assumption that the bisection rests on.

The table is checked, and refined, at its check points alone. Each cell of the grid has two, its
quarter points on its diagonal (a quarter of the way in from its low corner and from its high corner,
on both slew axes), and so has every interval of the first and last row and column, where a bend along
the border is seen by no cell's point. A table of one column has the two quarter points of each
interval. Every check point holds half the bound, 1.5 ps, the probe share that the delay tables'
centres hold too, and a cell or interval stands decided only when both its points hold.

A cell's worst point can lie anywhere in it, and the quarter points hold half the bound so that they
bound it. Along an interval where the bend keeps one sign, the interpolation error is concave and zero
at both ends, so at one of the two quarter points it is at least half its peak, wherever the bend
peaks. Where the bend changes sign inside the interval, the error changes sign too and can be near zero
at the middle, as in dlclkp_1's low pulse width between 10 and 500 ps of CLK slew (the fixed case
pulse-low-71). For a bend that varies linearly along the interval, as a cubic's does, the error peaks
at most 4/3 of the larger quarter point. A quarter point within 1.5 ps so keeps its interval within
3 ps where the bend keeps one sign and within 2 ps where it changes sign as a cubic's does. A cell's diagonal quarter points see a bend along either axis in the
same way, and the sum of two bends of one sign. A sum of two bends of opposite sign is seen only where
the border shows each of them.

No set of points bounds every shape. A bend that changes sign more sharply than a cubic's near one end
of an interval, and a bend along both axes at once, are bounded by no check point: the product of two
kinks near a corner off the diagonal can peak at 16/3 of its larger quarter point. The fixed cases of
tests/cases/bench_points.toml lie where bends were found between grid points, two in dlxtp_1's setup and
hold tables and one in dlclkp_1's low pulse width at 71.25 ps, and are judged on every CI run.

Each round tests the border intervals first, and a missed one asks for a
value on its own axis. A cell that such a value splits is not tested in that round, because its points
would not be those of the final grid: its two parts get points of their own and are tested in the next
round. The remaining cells are tested, and a missed cell asks for a value on the axis along whose low
edge a quarter point also misses half the bound, or on both axes where neither or both do. A cell or
border interval whose points hold is never tested again, since its interpolation depends only on its
own corners, and these stay as they are until an inserted value splits it.

The check of the final grid is therefore the set of its check points, each tested at half the bound
after its cell last changed. The rules above only leave untested the points of cells that are split
before the end and so are not cells of the final grid, and that is why they can not hide a bend that
the check would find. A point that does not hold when the axes have no room left is searched in full
and judged against half the bound, so a quarter point more than 1.5 ps off leaves its table out, since
the worst point of its cell or interval is then not bounded by 3 ps. A table with such a miss is left
out and listed with its worst error. The run record gives, for each table, the check points, those
searched in full, the worst error found with its point, the transients a search, the two-point
transients and the reference runs, and
build/runs/RUN/tables/ holds each table's refinement step by step with what each fill cost.

Each constraint kind has a second bench: a plain deck under tests/cases/benches with .meas lines, run
by the ngspice command with a fixed 1 ps step, that implements the stated pass test and its own
bisection to 0.25 ps in a .control block. tests/second_bench.rs runs them against Ogrin's cold search
at tt_025C_1v80, 0.5 fF, and requires 0.5 ps. The figures are those that
`cargo test --test second_bench -- --nocapture` printed on commit 035d356; the cold search is the one
that gives the written table its entry at the fastest slews, so each figure at 10 ps is also the written
entry of run ci-035d356-2026-12-20-1.

| kind | slews | Ogrin | second bench |
|---|---|---|---|
| setup_rising rise (enabling) | 10 ps, 10 ps | 92.80 ps | 92.80 ps |
| setup_rising rise (enabling) | 255 ps, 255 ps | 119.34 ps | 119.09 ps |
| setup_rising fall (disabling) | 10 ps, 10 ps | 114.84 ps | 114.84 ps |
| hold_rising rise | 10 ps, 10 ps | -38.59 ps | -38.59 ps |
| hold_rising fall | 10 ps, 10 ps | -102.50 ps | -102.63 ps |
| min_pulse_width rise (high pulse) | 10 ps | 52.97 ps | 52.97 ps |
| min_pulse_width fall (low pulse) | 10 ps | 157.19 ps | 157.19 ps |

At 255 ps the written table's grid entry comes from a search along an inserted line, 119.32 ps, within
0.25 ps of the second bench. The latch kinds have their decks too (tests/cases/benches/dlxtp_1_*.sp and
dlxbn_2_*.sp), at the enable and D slews of 10 ps and 0.5 fF on every output.

| cell | kind | Ogrin | second bench |
|---|---|---|---|
| dlxtp_1 | setup_falling rise | 142.29 ps | 142.29 ps |
| dlxtp_1 | setup_falling fall | 36.26 ps | 36.26 ps |
| dlxtp_1 | hold_falling rise | -137.66 ps | -137.66 ps |
| dlxtp_1 | hold_falling fall | -29.84 ps | -29.84 ps |
| dlxtp_1 | min_pulse_width rise (GATE high) | 119.18 ps | 119.18 ps |
| dlxbn_2 | setup_rising rise | 151.54 ps | 151.54 ps |
| dlxbn_2 | setup_rising fall | 90.30 ps | 90.30 ps |
| dlxbn_2 | hold_rising rise | -144.22 ps | -144.22 ps |
| dlxbn_2 | hold_rising fall | -80.94 ps | -80.94 ps |
| dlxbn_2 | min_pulse_width fall (GATE_N low) | 175.43 ps | 175.43 ps |

The decks bisect from Ogrin's value on a 0.25 ps grid, so equal figures mean agreement within 0.25 ps.
Their stimulus timing follows latch.rs, and what they check independently is the pass test, judged by
ngspice's .meas lines against Ogrin's own crossing code.

SCE of sdlclkp_4 is judged as GATE is, with GATE held low, and its decks
(tests/cases/benches/sdlclkp_4_sce_*.sp) hold GATE low too. Their stimulus timing follows clock_gate.rs,
with the settling allowance that Ogrin measured for the cell passed in (the ramp plus 558.0 ps at
0.5 fF) and the 3.00 ns reference margin. The figures below are at 10 ps CLK and SCE slews, printed by
`cargo test --release --test second_bench clock_gate_test_enable -- --nocapture` on commit 8a7e0cb.

| kind | Ogrin | second bench |
|---|---|---|
| setup_rising rise (enabling) | 98.79 ps | 98.67 ps |
| setup_rising fall (disabling) | 134.69 ps | 134.69 ps |
| hold_rising rise | -41.56 ps | -41.56 ps |
| hold_rising fall | -104.53 ps | -104.78 ps |

The enabling setup is a pushout search, so Ogrin's figure lies between the deck's grid points.

The decks of sdfxtp_1 (tests/cases/benches/sdfxtp_1_*.sp) follow ff.rs. Every run first stores a value
with an earlier CLK pulse, every edge waits its ramp and the settling allowance that Ogrin measured for
the cell (the ramp plus 878.6 ps at 0.5 fF), and the ample run and the wide pulse take the 3.00 ns
reference margin. In the pulse-width runs D moves the ramp plus the fitted answer (181.8 ps) after the
first pulse's clock edge. D is judged with SCE low and SCD low or high, and the pulse widths are judged
with Q rising and falling. Each deck bisects first the state that decides the entry and runs the other
one at the boundary it finds, continuing in that state where it fails there. The figures below are at 10 ps CLK and D slews, printed by
`cargo test --release --test second_bench flip_flop -- --nocapture` after the change below. The whole
comparison took between 103 s and 132 s on the shared machine.

| kind | Ogrin | second bench |
|---|---|---|
| D setup_rising rise | 66.54 ps | 66.54 ps |
| D setup_rising fall | 132.51 ps | 132.39 ps |
| D hold_rising rise | -47.81 ps | -47.81 ps |
| D hold_rising fall | -96.88 ps | -96.88 ps |
| CLK min_pulse_width rise (high pulse) | 96.34 ps | 96.34 ps |
| CLK min_pulse_width fall (low pulse) | 143.54 ps | 143.54 ps |

The setup (fall) deck passes 0.13 ps below Ogrin's entry, within the 0.25 ps resolution of Ogrin's
search. From the captured value alone the holds were -56.56 and -119.06 ps, both ways alike. Until the
pin waited a settling allowance after the first pulse's release, the same comparison
gave 94.03, 143.71, -85.78 and -130.31 ps for the four D entries, both ways alike (commit 585657a). The
CLK low phase of those runs was then about 100 ps, shorter than the 143.54 ps low pulse width, so the
setup and hold there measured the low phase as much as the D edge.

The setup at 255 ps slews moves about 3.3 ps for each ps of the ample run's delay, so it is sensitive
to how the ample run is made. The independent bench that first compared it gave 118.65 ps with a margin
that is not known. That point stays a fixed case in tests/cases/bench_points.toml with the bench's other
points, judged against every CI library by `ogrin pending`, and it is listed in signoff/pending while it
misses. tests/second_bench.rs also checks the two figures that the audit reports at shipped values. At 10 ps
slews and the shipped enabling setup of 100.877 ps the plain deck gives a pushout of 5.07% against 5.10%
from Ogrin's run, and with GATE held high it gives the slower reference described above. With GATE
falling 126.51 ps (the shipped disabling setup) and 100 ps before CLK, GCLK moves 0.9% and 108.3% of
swing in both. The decks run one ngspice thread each, as every run of the project does. tests/review.rs checks design-review finding 1:
at Ogrin's disabling setup GCLK peaks at 9.6% of swing, and 1 ps inside it at 16.9%, which fails.

## Capacitance and leakage

Pin capacitance is the charge the input source delivers during its edge and the 1.5 ns hold that
follows it (rise and fall apart, at the smallest slew), divided by the supply, taken as the largest
over the states of the other inputs.
A latch's leakage states are the six it can hold: open with D at either level, and closed with either
stored value and D at either level, each stored value taken while the latch was open.
Leakage is the power from every source over the last tenth of a 10 us hold in each state: the latch's
internal nodes still settle after several nanoseconds (1.7 nA at 6 ns against 24 pA at 10 us for
dlclkp_1 with CLK and GATE high at tt), so a short hold reads leakage a hundred times too high.

## Load and slew limits

Each written pin carries limits taken from its own written tables, in the library's units. An output's
max_capacitance is the least, over its written delay and slew tables, of their largest load index, so
that every one of them covers that load. Its max_transition is the largest rise_transition or
fall_transition entry of those tables at that load, over every input slew, arc and edge, which is the
slowest edge the cell was measured to drive within its tables. A table whose loads run further is read
at that load by interpolation. An input's max_transition is the least largest transition index over
every written table indexed by that pin's transition, so that no table of the pin is read past its
grid. These are the delay tables where it is the related pin, the setup and hold tables where it is
the related or the constrained pin, and its pulse-width tables. A pin none of whose tables was written
gets no limit, and the library's default_max_transition stands for it. A run filtered to some cells or
arcs reads the limits of each cell it measured from the cell's final tables, the ones kept from the
earlier file included, so it writes the limits a whole run would.

The clkinv_1 cell of liberty/samples/ogrin_clkinv_1__tt_025C_1v80.lib (run ci-7c7bfbe-2026-12-20)
reads by hand as follows. All four tables of Y end their index_2 at 0.19044 pF, so max_capacitance is
0.19044. In that last column the fall_transition table is largest in its last row (index_1 1.5 ns), at
1.337261904 ns, against 1.223071501 ns for rise_transition in the same place, so Y's max_transition is
1.337261904. A's max_transition is 1.5, the last index_1 entry of the same tables. The written
attributes equal these numbers.

OpenSTA 3.1.0 reads the sample with a one-cell netlist, and each case of tests/cases/limits sets the
input slew and the load 0.1% inside or past these limits. `report_check_types -verbose` gives the
worst pin of each check:

| case | A slew | Y load | max capacitance | max slew, worst pin |
|---|---|---|---|---|
| inside | 1.4985 ns | 0.19025 pF | met | met, Y |
| load_past | 1.4985 ns | 0.19063 pF | violated | violated, Y |
| slew_past | 1.5015 ns | 0.19025 pF | met | violated, A |

The verbose report is read because OpenSTA 3.1.0 leaves a capacitance overshoot under about 1 fF out
of the `-violators` list, which showed no violation at 0.19063 pF.

## Audit

`ogrin audit` compares each shipped table of a clock gate, latch or inverter with Ogrin's own value at every
shipped grid point of the same corner. The own values come from the same evaluators and jobs as the first fill of a
characterisation, so after `ogrin characterize` they come from the cache. Where the corner's written
library exists, its entries at the shipped index values must equal them, or the audit stops. A table
left out of the written library is measured all the same. Errors are the shipped value less Ogrin's.
Delay and slew are judged by the relative error, and constraints by the error in ps, because they pass
through zero. A relative error is given only where Ogrin's value is at least 10 ps.

The structural findings rest on one probe transient of 14 phases at the fastest shipped slew. Each
phase changes CLK or GATE once, so GATE changes in both CLK phases and in both directions, and GCLK is
judged over the last 40% of each phase (within 10% of a rail, else the probe fails). The cell
description must predict every phase, or the audit stops. The probe then decides:

| finding | expected from the probe | compared with |
|---|---|---|
| clock_gating_integrated_cell | the one Liberty kind whose model predicts every phase | the shipped attribute |
| pin roles | the input whose edges move GCLK (clock), the one whose edges never do (enable), the output | clock_gate_clock_pin, clock_gate_enable_pin, clock_gate_out_pin |
| statetable and state_function | GCLK in every phase | the phases that the shipped statetable and state_function predict |
| timing_type | setup and hold on the edge where the latch closes | the enable pin's setup and hold groups |
| criterion | Ogrin's stated pass test | violation_delay_degrade_pct, and Ogrin's pass test run at each shipped value |

A latch has a probe of its own, one transient of 10 phases that starts with the latch open. D moves
both ways while the latch is open and while it is closed, and the latch closes and opens again with D at
both levels, with every output watched. Of the eight latch groups that two inputs allow (either one as
the enable, plain or inverted), exactly one must predict every phase, and it must be the description's.
The probe then decides the latch group (enable and data_in) and the output functions, compared with the
shipped latch group and each output's function, and the edge on which the latch closes, compared with
the timing_type of the shipped D setup and hold. The timing_sense and timing_type of every shipped delay
group, and the related pins of each output, are compared with the ones that the characterisation finds
by simulation (see Delay and slew). Delay tables fall into the latch transparency class (D to Q and
Q_N) and the latch enable class (enable to Q and Q_N). Each report gives every pass test once.

clkinv_1 is audited for its A to Y delay and slew tables alone, in the inverter class. It has no probe
and no structural findings, and its own values come from the same delay evaluator as the clock gate's
CLK to GCLK.

The scan clock gate sdlclkp_4 runs the same 14 phases with SCE held low, followed by 12 more in which
SCE changes in both CLK phases with GATE low, and CLK rises on a latch that took SCE alone and SCE with
GATE. Of the six Liberty kinds of a gate with a test enable, exactly one must predict every phase. The
probe then also decides clock_gate_test_pin, the three-input statetable and the edge of the SCE setup
and hold.

The scan flip-flop sdfxtp_1 has a probe of 15 phases. CLK captures D at both levels with SCE low and
SCD at both levels with SCE high, each time with the other data pin at the opposite level, so a
next_state with D and SCD swapped misses every capture. SCD then moves while CLK is high and CLK falls,
and Q must hold through both. Q is judged from the first capture on, and the description must predict
every judged phase, or the audit stops. The probe then decides the ff group (clocked_on and next_state,
compared by logical equivalence), the function of Q and the edge of the D, SCD and SCE setup and hold.
The shipped test_cell must hold an ff group whose next state is the cell's with SCE low, and
signal_type test_scan_in on SCD, test_scan_enable on SCE and test_scan_out on Q. CLK to Q is in the
clock to output class, with its timing_sense and timing_type found by simulation as for the latch. The
setup and hold of the clock gate's SCE and of the flip-flop's SCD and SCE are in the scan setup and scan
hold classes, apart from those of the data path.

A finding that the probe confirms is reported as info with the action to trust the group. A refuted one
is an error. Ogrin's pass test is run at every shipped setup, hold and pulse-width value. A constraint
table where it fails at some grid point is optimistic, an error whose action raises the check by the
largest amount by which Ogrin's value exceeds the shipped one. A table where it passes everywhere but
some shipped value lies more than the constraint bound (3 ps) above Ogrin's is pessimistic, a warning
with the margin it wastes. A delay or slew table outside 5% or 2 ps of Ogrin's value anywhere is a
warning, and its finding counts the entries below Ogrin's by more than that, which are optimistic for
setup timing. An action offers Ogrin's table only where the corner's written library holds it, and
otherwise says that it is left out or that no library of the corner is written.

The kit ships its pulse widths at 0.5 and 1.5 ns of transition as the full-swing ramp of that
transition, transition x slew_derate / (upper - lower slew threshold), which is 0.8333333 and 2.5 ns
at thresholds of 20% and 80%. The audit computes the ramp from the corner's header for the edge that
starts the pulse, and a shipped width within 1 ppm of it is marked as the ramp floor in entries.csv
and in report.md. Such entries stay out of every figure, histogram and verdict.

Each report opens with a verdict line for its corner, and summary.md gives one row for each corner. A
corner's sequential tables can be trusted as they are where no entry is optimistic. Otherwise the
verdict names each optimistic class with its count of entries and how far its worst entry lies below
Ogrin's. Points name their axes after the table's pins, as in (CLK slew 1500 ps, GATE slew 10 ps).
Histogram bins follow the data, in 1, 2, 2.5 or 5 times a power of ten, about 16 to a class, and always
take in zero and every value, so no value is lost to an open end bin.

Each audit.json also holds, for every library of the flow at its corner, the audit median: the
magnitude of the error relative to Ogrin's value over all delay and slew entries of the library's
cells (the clock gate, latch transparency, latch enable and inverter classes), entries under 10 ps
left out, with the count of entries that have a figure. A library of which the record lacks a cell
gives no median and names the missing cells, so that a corner audited with `--cell` can not stand for
the whole library. The stored medians must follow from the record's own entries, or reading the record
fails. summary.md lists the audit medians of every corner. The audit median is not the sign-off's kit
median, which is taken against the kit's value over the sign-off's own entries, and it decides nothing
(see Full flow).

## Results of the CI flow

reports/ci.md gives every table of the CI flow (run ci-d801973-2026-12-22-1): for the delay tables
their index values, inserted points, evaluations, worst unseen error and the simulated timing type and
sense, for the constraint tables their check points, those searched in full, the worst error found,
the transients a search, the two-point transients and the reference runs, and for each cell and corner
its settling allowance. Every constraint table of both libraries holds every quarter point within
1.5 ps, so nothing is left out, and each is within 3 ps between grid points where its bends keep one
sign or change sign as a cubic's do (see Constraints). Every point of tests/cases/bench_points.toml
agrees within its allowance (`ogrin pending` in the same `.ci/run`). The low pulse width of dlclkp_1
at 71.25 ps of CLK slew is written 0.07 ps from its bench, the two dlxtp_1 cases between grid points
0.48 ps (setup) and 0.54 ps (hold), and the grid point at 255 ps slews agrees within 0.01 ps at the
stated reference margin of 3.00 ns.

| constraint cost | run ci-c28317f-2026-12-21-1, midpoints, centres and drawn points | run ci-d801973-2026-12-22-1, quarter points |
|---|---|---|
| searches | 1,536 | 1,368 |
| transients a search | 5.1 | 5.3 |
| check points of the final grids | 3,004 | 3,222 |
| two-point transients | 7,001 | 8,295 |
| reference runs | 536 | 739 |
| transients simulated by the CI flow, from an empty cache | 18,084 | 19,013 |

The quarter points give the low pulse width of dlclkp_1 8 index values at every CI corner, against 6,
5 and 6 before, with 71.25, 132.5 and 255 ps between 10 and 500 ps. Sixteen of the 22 setup and
hold tables have 1 or 2 fewer values on one axis or both, four keep their grid, and two have one more
on one axis (dlclkp_1's hold_rising fall_constraint at tt_100C_1v80, 7 x 8 against 8 x 7, and dlxtp_1's
hold_falling fall_constraint, 10 x 11 against 10 x 10). A bend of one sign that peaks at a cell's centre
stands at half its peak or more at one quarter point, so the centre held to half the bound asked for
values where the peak was under 3 ps, and the quarter points do not. A search costs a little more on
the coarser grids, and the goal of 5 transients a search is still not met and stands in
signoff/pending.

On the same clean clone, `signoff run signoff/ogrin.toml` and `signoff run signoff/ogrin_seq.toml`
both ended in SIGNOFF PASS (runs ci-d801973-2026-12-22-1 and -2), each planted fault caught by its own
item, and `ogrin map` mapped the latch design with no generic cell left.

## Full flow

Each corner of the full flow is first screened. `ogrin characterize --flow flows/full.toml --screen`
measures the delay, slew, capacitance and leakage of every cell and writes them to the screening
library build/screen/NAME__CORNER.lib, never to build/liberty. `ogrin full configs` writes
signoff/NAME-screen.toml, whose corners read those files, and `signoff run signoff/NAME-screen.toml
--only reference` gives the sign-off's own kit median of each corner. The next `ogrin full configs`
reads that report and refines a corner within 25%. A corner over 25% is left out and listed with its
median and run. A corner is decided only on a screening library that holds every cell of the
library's list and that the report read as it is now (by its SHA-256). A screening library short of a
cell leaves its corner undecided and listed, naming the cell, and a rewritten one must be judged again
before `ogrin full configs` goes on. The locked corners are signed off with their libraries in
build/liberty whatever the median. A refined corner is then characterised whole into build/liberty,
so only a run that measured every table of a cell writes there.

We screen because a corner screened into build/liberty would stand at the path that the full
configuration reads, and the sign-off only notes a missing setup or hold table in kind models, so a
whole run before refinement would pass the corner (design review finding 25). The audit median
decided the corners before the screen existed, and it differs from the sign-off's figure. The
screening sign-off of `ogrin` puts ss_100C_1v40 at 20.1% (run full-4f31840-2026-12-21-2), where the
audit median was 31.1%, and ff_100C_1v65 at 12.8% against 14.7% (run full-4f31840-2026-12-21-4). At
tt_025C_1v80 the screening library gives 11.8%, the figure of the CI flow's whole library there.

The screen of `ogrin` at all 16 corners took 10,948 transients (9,684 simulated) in 4 min 35 s on 6
workers (run full-53c1f1a-2026-12-21-1). The screen of the whole full flow, its three libraries at
all 16 corners, then simulated 36,644 transients and took 13,784 from the cache in 49 min 54 s on 6
workers (run full-53c1f1a-2026-12-21-2). It left sdlclkp_4's CLK-GCLK out of the screening library at
ff_100C_1v65, ff_n40C_1v56, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v60 and tt_100C_1v80, its
fall_transition missing the delay bound at slews of 1.1 to 7.5 ns (the worst 58.95 ps against 5.00 ps
allowed at ss_n40C_1v40). The screening sign-off of that run was not made, since the locked corners
read the written libraries of build/liberty and those were not built beside it.

The configurations and reports/full.md described below were chosen by the audit median, before the
screen. The corners are to be screened and decided again with the next run of the full flow.

The audit of all 16 corners (run full-87cf5a9-2026-12-20-1) measured Ogrin's own values at every
shipped grid point of the four cells and gave each library's median delay and slew error, by which
`ogrin full configs` chose the corners to refine. reports/audit.md gives the audit and reports/full.md
each library and corner with its median, choice, runs, sign-off verdict, left-out tables and the most
index values a table gained. `ogrin` is refined at the two tt corners, the six ff corners and the six
ss corners at -40 C (medians 11.9 to 23.7%), and is audited only at ss_100C_1v40 (31.1%) and
ss_100C_1v60 (27.6%). `ogrin_seq` is refined at tt_025C_1v80 and the six ff corners (12.4 to 22.9%) and
audited only at tt_100C_1v80 (26.0%) and the eight ss corners (32.3 to 45.5%). The audit's median is
measured over the audit's delay and slew classes, and runs above signoff's kit median of the same
corner (13.1% against 11.8% for `ogrin` at tt_025C_1v80).

At tt and ff a setup or hold table gained at most 5 index values an axis and a pulse-width table 8. At
ss_n40C_1v76 the dlclkp_1 tables needed 5 and 8. At the other five ss corners at -40 C the tables spent
the 9 and 12 allowed, and 22 of the 30 dlclkp_1 setup, hold and pulse-width tables there still miss by
3.4 to 143 ps (run full-87cf5a9-2026-12-20-2), so they are left out and listed in signoff/pending.
The `ogrin` libraries were written by run full-87cf5a9-2026-12-20-2 (51,454 transients simulated in
40 min 47 s on 6 workers) and the `ogrin_seq` ones by run full-1557dec-2026-12-20-1, which simulated only
3,310 because run full-f785ec0-2026-12-20-1 of the same cells and corners, stopped at about 27,500 of its
34,600 transients to start again on six workers instead of two, had filled the cache. No code that
measures or writes changed between the three commits. At commit 22a105b, which only made the settling
runs and the latch plans call code the project already had, both libraries were written again from
the cache (runs full-22a105b-2026-12-20-1 and -2, no transient simulated, the same tables left out), so
every written cell names one commit. Both full configurations end in SIGNOFF OPEN with only the rows of
the corners audited only open (reports/full.md).

The largest misses are in the low pulse width. At ss_n40C_1v40 its CLK-slew axis runs to 10 ns, the 12
values went to halving every interval of it in turn, as each one missed, and the worst miss (143 ps at
381 ps) lies in the first interval, 10 to 634 ps, which the last round reached.

## Budget

`.ci/run` on a clean clone of d801973, with HOME empty and under `taskset -c 0,1`, exited 0 in 51.6 min
(3,094 s), while the machine's other six cores ran the scan flow (run scan-d801973-2026-12-22-1):

| step | time | budget |
|---|---|---|
| whole `.ci/run` | 51.6 min (3,094 s) | 60 min |
| `cargo test`, the build and the second benches included | 15.7 min (943 s) | |
| characterisation of flows/ci.toml, both libraries (run ci-d801973-2026-12-22-1) | 27.0 min (1,621 s) | 35 min |
| audit of the CI corners (run ci-d801973-2026-12-22-2) | 1.0 min (59 s) | |
| Yosys mapping | under 1 s | |
| `signoff run` of both configurations with their three faults, and `ogrin pending` | 7.8 min (470 s) | 10 min |
| build/cache after the run | 34 MB | 100 MB |

The characterisation simulated 19,013 transients and took 305 from the cache, against 18,084 and 280
with the midpoints, centres and drawn points of run ci-c28317f-2026-12-21-1, which characterised in
28.5 min of a 51.7 min `.ci/run` on the same machine. The count printed 5,377 transients before
insertion and 82,639 with the most insertions, both estimates at the default costs since a clean clone
holds no earlier run, and the run's summary gives its 19,318 against them. The audit took 3,246
transients, of which 215 were simulated. The margin to the 60 min budget is 8.4 min. `cargo test` took
1 min longer than on c28317f, and its second bench now also runs the fixed case of dlclkp_1's low
pulse width.

The scan library is not in CI. Run scan-c28317f-2026-12-21-1 wrote it at its three corners with 126,098
transients, of which 27,063 were simulated in 38 min 17 s on 6 workers and the rest came from the cache
of run scan-9b2f32f-2026-12-21-1. That run, with the limits of 9 and 12 index values, simulated 103,118
transients from an empty cache in 131 min 18 s on 6 workers (0.46 s of a worker a transient). The same
three corners took 76,060 transients with the midpoints held to the whole bound (runs
scan-ee4b9f8-2026-12-21-1 and -2), when five of the SCE tables now left out (see Constraints) held
their check. Both fixed cases of sdfxtp_1 hold (`ogrin pending --flow flows/scan.toml`). Under the
quarter points the scan library has not been written again: run scan-d801973-2026-12-22-1, from an
empty cache on 6 workers, had simulated 127,332 transients in 2 h 25 min, against an estimate that was
still growing past 193,000, when it was stopped unfinished, so reports/scan.md and the scan rows of
signoff/pending stand for run scan-c28317f-2026-12-21-1 and its midpoint check.

The pool keeps the worker of each bench a slot has served, so each bench loads once a slot (12 loads in
run ci-d801973-2026-12-22-1),
where the first run of this flow with the latches (ci-51e99bb-2026-12-20) made 43.
