# Full-flow cases

Constructed inputs for the tests in src/full.rs, not taken from a run. Each folder other than
report.json, written/ and screened/ is a project folder that holds only build/audit/CORNER/audit.json,
written as the audit writes its records, with a few made-up delay and slew entries against own values
of 100 ps. Every stored median follows from its entries, because the reader takes each one again.

| folder | what it holds |
|---|---|
| audited/ | ogrin and ogrin_seq at tt_025C_1v80 (11.8% and 18.6%) and ss_n40C_1v28 (31.2%, and ogrin_seq short of dlxbn_2, which has a setup entry only) |
| garbled/ | a record cut off in its first entry |
| nan_median/ | a record whose median is written NaN, which JSON does not allow |
| negative_median/ | a record whose median of -11.8% disagrees with its one entry of +11.8% |
| written/ | ogrin_seq written at tt_025C_1v80 by one run, with its left-out list of two lines and the run's costs.json, laid over audited/ by the tests |
| screened/ | screening libraries of ogrin_seq at ss_100C_1v60 and ss_n40C_1v28 with both cells and at ff_n40C_1v95 with dlxtp_1 alone, and build/signoff/ogrin_seq_screen/report.json, which read all three with their hashes and gives them 24.9%, 25.1% and 14.3% |

report.json is a sign-off report of the shape that `signoff run` writes to build/signoff/NAME/, with
a passing corner, a corner left out and pending, a failing item, and the hashes of two library files.
