# Record cases

written/ is a constructed project folder for the tests in src/record.rs, not taken from a run. It
holds ogrin_scan at tt_025C_1v80 with both scan cells written by one run, every table that the cell
description derives for them except the one named by the library's left-out list of one line, that
run's costs.json and a sign-off configuration that reads the library. No sign-off report is kept, so
the sign-off counts as not run.
