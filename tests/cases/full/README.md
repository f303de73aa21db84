# Full-flow cases

Constructed inputs for the tests in src/full.rs, not taken from a run. audited/ and garbled/ are
project folders that hold only build/audit/CORNER/audit.json: audited/ gives each library a kit median
at two corners (one of them short of a cell), and garbled/ lacks the `library_medians` field.
report.json is a sign-off report of the shape that `signoff run` writes to build/signoff/NAME/, with
a passing corner, a corner left out and pending, a failing item, and the hashes of two library files.
