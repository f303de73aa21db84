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

## Delay and slew

Each delay arc is measured on one transient that carries a rising and a falling input edge, in every
side state the cell's function allows, and the table entry is the slowest state with that state's own
slew. dlclkp_1 has two states for CLK to GCLK: GATE held high, and GATE falling while CLK is high (GCLK
still falls with CLK). The output crossing is searched from the start of the input ramp, so a negative
delay is kept (clkinv_1 at ff_n40C_1v95 has one at 1.5 ns and 0.5 fF).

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

Searches bisect to 0.25 ps. A search starts from the value the table so far predicts, with a 2 ps
half-width; a cold row starts from its neighbour along the row. The bracket must show one passing and
one failing end before it is halved, and it may double its width 10 times before the search fails with
an error. A warm bracket that lands on a non-monotonic stretch is tried once more at 40 ps. One
ample-margin run serves every entry of one CLK slew, because CLK to GCLK starts from the clock edge.

| table | initial state | a point passes when |
|---|---|---|
| setup_rising, rise (enabling) | latch holds 0 | GCLK gives the full pulse, with CLK to GCLK at most 10% longer than with ample margin |
| setup_rising, fall (disabling) | latch holds 1 | GCLK stands: it never moves by more than 10% of swing |
| hold_rising, rise | latch holds 0 | the absent pulse stays absent: GCLK never rises past 10% of swing |
| hold_rising, fall | latch holds 1 | GCLK is above 90% of swing from the ample run's 90% time plus 10% until CLK falls, and ends low |
| min_pulse_width, rise (high pulse) | latch holds 1 | GCLK completes its rise to within 10% of swing, with CLK to GCLK at most 10% longer than with a wide pulse |
| min_pulse_width, fall (low pulse) | latch opposite to GATE, both ways | disabling: GCLK completes its fall with at most 10% pushout and does not move past 10% at the next CLK rise; enabling: the next CLK rise gives the full GCLK pulse with at most 10% pushout. The entry is the larger width |

A pulse narrower than its ramps keeps the index slope and is clipped into a triangle whose peak is
V x (1/2 + W / 2R), so its 50% width is W and its PWL times always increase. The written widths are set
by the cell; Ogrin applies no floor at R.

Constraint tables gain index values as the delay tables do, against 3 ps absolute (1.5 ps for
insertion), with at most 4 inserted values an axis for setup and hold and 8 for pulse width, 4 unseen
direct searches a draw and at most two fresh draws. A table that still misses is left out and listed with its worst error.

## Capacitance and leakage

Pin capacitance is the charge the input source delivers during its edge (rise and fall apart, at the
smallest slew), divided by the supply, taken as the largest over the states of the other inputs.
Leakage is the power from every source over the last tenth of a 10 us hold in each state: the latch's
internal nodes still settle after several nanoseconds (1.7 nA at 6 ns against 24 pA at 10 us for
dlclkp_1 with CLK and GATE high at tt), so a short hold reads leakage a hundred times too high.

## Results of the CI flow

reports/ci.md gives every table of the CI flow with its index values, inserted points, evaluations and
worst error between grid points (run ci-667a02f-2026-12-19). One table misses its bound and is left out
of the ff_n40C_1v95 library: the dlclkp_1 GATE rising setup, 3.25 ps off against 3 ps. It stands on
signoff/pending, and tests/run.sh fails when a left-out table is not listed there or a listed one is
written again.

On a clean clone with HOME empty and six cores, `.ci/run` passed and `signoff run
signoff/ogrin.toml` ended in SIGNOFF PASS (run ci-451b228-2026-12-19). The median delay and slew error
against the shipped tables was 11.8% (tt_025C_1v80), 11.2% (tt_100C_1v80) and 11.6% (ff_n40C_1v95),
within the 25% bound for plain netlists. Both planted faults were caught by their own items: the
exchanged GATE setup and hold by setup/CLK-GATE/fall, the doubled pull-down length by
delay/CLK-GCLK/fall.

## Budget

`.ci/run` on a clean clone with HOME empty, under `taskset -c 0,1` (run ci-ef54aed-2026-12-19, two
workers):

| step | time | budget |
|---|---|---|
| whole `.ci/run` | 41.9 min (2,513 s) | 60 min |
| characterisation of flows/ci.toml | 34.4 min (2,064 s) | 30 min |
| `signoff run` with both faults | 3.0 min (182 s) | 15 min |
| build/cache after the run | 37 MB | 100 MB |

The characterisation ran 18,127 transients, took 1,944 from the cache and loaded 16 benches, about
0.23 s of CPU a transient with the loads included. It misses its 30 min by 4.4 min. The transient
settings come from the step study, and the method's counts (4 inserted index values an axis for setup
and hold, 8 for pulse width, two fresh draws of unseen points) are what brings all but one constraint
table within 3 ps. No bound was eased to fit, and the CI sample was not cut.
