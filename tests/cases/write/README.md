# Written-library sample

ogrin__tt_025C_1v80.lib is Ogrin's own output, not a kit file: `ogrin characterize --flow flows/ci.toml`
wrote it in run ci-1c7692e-2026-12-20-1. The writer tests in src/characterize/write.rs merge constructed
results into it and compare the groups they did not run, byte for byte.
