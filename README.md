# Ogrin

Ogrin re-measures the sequential cells of the sky130_fd_sc_hd standard-cell library from the kit's
transistor netlists with ngspice (through libngspice), writes its own Liberty for each corner, and
is built to audit the shipped Liberty corners against those measurements. A shuttle team uses it to
decide which shipped corner it can trust against its on-chip ring oscillators.

This release characterises dlclkp_1 (the integrated clock gate) and clkinv_1 (the ring's inverter) at
tt_025C_1v80, tt_100C_1v80 and ff_n40C_1v95 into the library `ogrin`, and the transparent latches
dlxtp_1 and dlxbn_2 at tt_025C_1v80 into the library `ogrin_seq`. The scan clock gate sdlclkp_4 and the
scan flip-flop sdfxtp_1 are characterised outside CI into the library `ogrin_scan`, at the same three
corners (flows/scan.toml), and signed off at tt_025C_1v80 and ff_n40C_1v95; at tt_100C_1v80 the
sign-off puts the median delay and slew error against the kit over its 25%, so that corner is left out
and listed. It audits the shipped clock-gate, latch, flip-flop and inverter tables and
groups against its own measurements at any shipped corner, and maps a small latch design onto the
written libraries with Yosys. The rest of the mission (sdfrtp_4, the scan cells and latches at the
other corners, corner ordering and the ring prediction) is listed in signoff/pending until it is built.

## Commands

| what | command |
|---|---|
| main job, on the embedded CI flow | `cargo run -- characterize` (27.0 min on 2 workers from an empty cache, run ci-d801973-2026-12-22-1) |
| audit of the shipped tables and groups | `cargo run -- audit --flow flows/ci.toml` (1.0 min on 2 workers after the CI flow, run ci-d801973-2026-12-22-2) |
| tests | `bash tests/run.sh` (51.6 min on 2 cores, everything included, on a clean clone of d801973) |
| transient step and tolerance study | `cargo run -- study` |
| pending-list checks after a run, on each library of the flow with the left-out list beside it (build/liberty/NAME__CORNER.left_out.txt), every table the cell description derives in the library or on that list, and the summary of every run it names | `cargo run -- pending --flow flows/ci.toml` |
| Yosys mapping onto the written libraries, every one of which must be written first | `cargo run -- map --flow flows/ci.toml` |
| screening of the full flow, each corner's delay, slew, capacitance and leakage written to build/screen | `cargo run --release -- characterize --flow flows/full.toml --screen`, then `cargo run -- full configs` and `signoff run signoff/NAME-screen.toml --only reference` for each library |
| full-flow sign-off configurations and a report with the left-out list beside each library, for flows/full.toml only and after the screening sign-off | `cargo run -- full configs`, then `cargo run -- full report` |
| scan library, outside CI, recorded with the left-out list beside each library once every derived table is in the library or on that list | `cargo run --release -- characterize --flow flows/scan.toml` (run scan-c28317f-2026-12-21-1, under the midpoint check that the quarter points have since replaced, took 126,098 transients at the three corners, 27,063 of them simulated in 38.3 min on 6 workers and the rest from the cache of run scan-9b2f32f-2026-12-21-1, which simulated 103,118 from an empty cache in 131.3 min on 6 workers), `signoff run signoff/ogrin_scan.toml`, then `cargo run -- record` |

`ogrin characterize --flow FLOW` takes `--cell`, `--corner`, `--arc` (delay, setup, hold, pulse,
capacitance, leakage or an arc such as CLK-GCLK), each repeated or as a comma-separated list, `-j`
(worker processes, default the core count) and `--screen`. A name that the flow or its cells do not have fails before
anything runs, and the message lists the names that are valid. `--count` prints the transients a run
will take, per cell, corner and job type, with the same filters, and runs nothing. It estimates each
constraint search and each check point at its mean in the newest run of the same flow that measured one
(build/runs/RUN/costs.json), or at default costs where no run did, and names the run behind each
figure. Its two totals, before insertion and with the most insertions, are estimates rather than
bounds, and the run's summary.md gives the transients it took against them. A flow names one or
more libraries, each with its cells and corners, and each library is written as
build/liberty/NAME__CORNER.lib, one file a corner. A run filtered by `--cell` or `--arc` reads the
libraries it rewrites before it starts, rewrites only the groups it measured, and keeps every other
group as it was, byte for byte. It therefore needs those libraries: it fails before anything runs where
a library or its left-out list is not written yet (a whole run, or one filtered by `--corner` only,
writes both first) or the library lacks a cell or table that the run would keep, and names what is
missing. Every cell of a written library
names the runs that measured it, as comments (`/* measured by run RUN */`) just inside its `cell`
group: a run that measures a whole cell names itself alone there, and one that measures part of a cell
adds itself to the runs the earlier file names. A filtered run fails before it starts where the earlier
library names no run for a cell that it would keep in whole or in part. Each run keeps its command line, benches, worker logs, a summary and
each table's refinement log in build/runs/RUN/, where RUN is the flow name, the commit, the date and a
serial, so that every run of the day keeps its own record (for example `ci-8814606-2026-12-20-2`).
Both `characterize` and `audit` show the transients done against a total, as a bar on a terminal and
otherwise as a line every twentieth of the count (every 500 transients on a long run), no more than one
every 5 s, and a closing line. The total starts at the count printed first and grows as refinement and
widening searches add work, so the done count never passes it and never falls.

`--screen` measures the delay, slew, capacitance and leakage of each cell and no constraint table, and
writes the screening library build/screen/NAME__CORNER.lib with its left-out list beside it. It takes
no `--arc` and never writes to build/liberty, so every cell there has had every table measured by some
run. A screening run filtered by `--cell` merges into the earlier screening library as a filtered run
does into build/liberty, and `--count` counts a screening run.

Each library file has its left-out list beside it, build/liberty/NAME__CORNER.left_out.txt, with a
line `CELL/CORNER/SLOT: reason` for each group left out of that file. Whichever flow writes the library
rewrites the list with it. A run filtered by `--cell` or `--arc` renews only the lines of what it
measured and keeps the others. Before any simulation a run checks that every library, list and its run
folder can be written, and it refuses to write over a library file that holds a cell its own flow's
library does not name. Libraries and lists are written to temporary files and renamed into place once
the run's summary.md and costs.json are written.
Results are cached in build/cache by a hash of everything that decides them.

`ogrin audit --flow FLOW` takes `--cell`, `--corner` and `-j` too, and `--count` prints the estimated
transients per cell and corner, with the search cost the estimate rests on, and starts no worker. A
normal run prints the same estimate before it simulates. For each corner it writes
build/audit/CORNER/ with entries.csv (one row per compared table entry, with the axis names, the pass
test at the shipped value and the entry's judgement), findings.csv, report.md (opening with the
corner's verdict) and histograms.svg (error histograms per arc class, with the entries past the bound
below Ogrin's in red and the bound drawn at both signs), and it joins every audited corner into
build/audit/summary.md. The summary gives one verdict row per corner, the worst finding of each
corner, cell and severity, and the audit median of each library at each corner (the delay and slew
error relative to Ogrin's value, entries under 10 ps left out, none where the corner was audited for
part of the library's cells), which decides nothing. An audit of some cells replaces only
those cells in a corner's record and keeps the others, and audit.json lists each cell with the run
that measured it. A record that cannot be read stops the audit before it simulates. A table finding is
an error where a shipped value lies past the bound on the optimistic side (below Ogrin's, and for a
constraint also failing Ogrin's test) and a warning where it lies past the bound only on the other side.
Its own values come from the cache after a characterisation, and a corner that
was never characterised is measured at the shipped grid points directly. flows/full.toml names every
shipped corner and is run outside CI a corner at a time.

`ogrin full configs --flow flows/full.toml` writes two configurations for each library of the flow.
signoff/NAME-screen.toml (name NAME_screen) includes the locked limits file and reads the screening
library of every other corner that has one, and `signoff run signoff/NAME-screen.toml --only reference`
gives each corner's kit median of delay and slew in build/signoff/NAME_screen/report.json. The run ends
in FAIL where a corner is over the 25% bound, which is how that corner is found. signoff/NAME-full.toml
takes its choice from that report. A corner within 25% is refined and its `[[corner]]` reads
build/liberty/NAME__CORNER.lib. A corner over 25% keeps the process, supply and temperature and reads
no library, and the command prints its signoff/pending row (NAME_full:liberty:CORNER/present, with the
median, the screening library's hash and its run). A median counts only where the screening library
holds every cell of the library's list. Otherwise the corner is undecided and its row names the missing
cell, as it is for a corner not screened or not judged yet. A corner within 25% whose library is not
written yet reads no library either, and its row says that it is not refined yet. The configuration
records each corner's median, hash and run in a comment. The command fails, naming both hashes, where
the report read another version of a screening library, and it fails where the report did not read a
screening library that is written or gives no figure for it, so a new cell or a rewritten table is
judged again before it decides anything. The screening configurations are written first, so they
already read a newly screened corner. The locked corners come from the included limits file and are
signed off with their libraries in build/liberty, which must be written for the screening sign-off to
run. `ogrin full report --flow flows/full.toml` writes reports/full.md from the same choice, the
audit's own median (relative to Ogrin's value, entries under 10 ps left out, which decides nothing),
the runs that each written library names, the left-out list beside each library file, the runs'
costs.json (transients, wall time and workers) and build/signoff/NAME_full/report.json.

The scan library `ogrin_scan` (sdlclkp_4 and sdfxtp_1) costs more than the whole CI flow, so it is
characterised with flows/scan.toml and signed off with `signoff run signoff/ogrin_scan.toml` outside
CI. That configuration includes the locked signoff/ogrin_scan.limits.toml, which names sdfrtp_4 too, so
sdfrtp_4 stands on signoff/pending until it is built. `ogrin record` then writes reports/scan.md: each
corner's cells with the runs that wrote them, the sign-off at that corner, the verdict and the costs.
It refuses a library whose cells come from more than one commit, a library that lacks a table its
left-out list does not name, and a sign-off that read other files than the ones written now. After a
change to the code that builds the library, the library is run again (through the cache where the
measurement did not change), signed off and recorded.

`ogrin map --flow FLOW` maps tests/cases/yosys/latches.v (an enable-high and an enable-low inferred
latch and an instantiated dlclkp_1) with Yosys at each corner that has both a clock-gate library and a
latch library: `read_liberty -lib` of the first, `simplemap` and `dfflibmap -liberty` of the second,
then `stat -liberty`. Yosys 0.69 stops `dfflibmap` on the wide `$dlatch` that `proc` leaves, hence the
`simplemap`. `dfflibmap` does not map onto scan flip-flops, whose next state is a multiplexer rather
than one data pin, so the step is unchanged by the scan cells and its design takes none of them. The
step fails on a non-zero exit, an error, a warning that names a written library or one of its cells, a
generic cell left, a stat it can not read, or a latch or the clock gate missing from the result. Its
logs and build/map/summary.md are kept in build/map/.

The test command runs `cargo test` (with the second benches of tests/cases/benches, run by the ngspice
command), characterises flows/ci.toml, audits it, runs the Yosys mapping, runs
`signoff run signoff/ogrin.toml` and `signoff run signoff/ogrin_seq.toml` whole (one configuration for
each library, with its reports in build/signoff/ogrin/ and build/signoff/ogrin_seq/), and runs
`ogrin pending`, which prints signoff/pending and the size of build/cache and judges the written
libraries at the fixed cases that the flow's `cases` names (tests/cases/bench_points.toml for the CI
flow, tests/cases/bench_points_scan.toml for the scan flow, both for the full flow). It fails when either sign-off run ends
in anything but PASS or OPEN, when the audit or the mapping fails, when the cache passes the CI flow's 100 MB (its `cache_limit_mb`; other flows name no bound), when
the pending list holds an accuracy gate, when a library lacks a table that its left-out list does not
name, or when the list and the run disagree on what was left out or on a fixed case.

## What the project needs

| tool | used for |
|---|---|
| Rust (cargo) | building `ogrin` |
| libngspice (ngspice-45) | every simulation; NGSPICE_LIBRARY names it where it is not on the loader path |
| the sky130A kit under $PDK_ROOT | cell netlists, combined device models, shipped Liberty headers and index grids, LEF sizes |
| `signoff` | the project's sign-off |
| Yosys 0.69 | the mapping step |
| OpenSTA 3.1.0 (`sta`) | the load and slew limit cases of `cargo test` |

`signoff` is the sign-off tool this project relies on. It simulates the written libraries again and
judges them; its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed stands on signoff/pending.

The Rust dependencies are the ones the field uses: nom (Liberty), clap, libloading (libngspice),
serde, serde_json and toml, sha2 (cache keys), csv, indicatif (progress) and anyhow.

## Layout

| path | contents |
|---|---|
| src/liberty/ | Liberty parser, header and table views, interpolation, writer |
| src/spice/ | libngspice binding, worker process, worker pool, bench template, cache, netlist reader |
| src/measure/ | crossings, delay and slew, pass tests, pulse builder, bisection |
| src/cells/ | cell descriptions, Liberty function strings and statetables |
| src/characterize/ | delay tables and refinement, constraint searches with one module of plans and pass tests for each kind of sequential cell, capacitance, leakage, the writer |
| src/map.rs | the Yosys mapping step |
| src/full.rs | the screening and sign-off configurations of the full flow, the choice of each corner by the screening sign-off's median, and reports/full.md |
| src/record.rs | the record of a sign-off made outside CI (reports/scan.md) |
| src/audit/ | table comparison, probe simulation, structural findings, histograms and reports |
| src/pending.rs | the checks CI makes on signoff/pending |
| decks/ | SPICE bench template |
| cells/sky130_fd_sc_hd.toml | pins, roles, sequential group and functions of each cell |
| flows/ | run definitions |
| signoff/ | sign-off configurations (ogrin.toml and ogrin_seq.toml for CI, ogrin_scan.toml for the scan library, ogrin-full.toml and ogrin_seq-full.toml for corners outside it, and NAME-screen.toml once `ogrin full configs` has written it), the locked limits, the pending list |
| tests/ | engine tests, second benches (tests/cases/benches), the mapping design (tests/cases/yosys), constructed cases, planted-fault patches |
| liberty/samples/ | cells cut from Ogrin's own written libraries, for tests and hand readings |
| reports/ | short committed reports, each naming its run |
| doc/ | method notes and the design-review table |
