# Written-library sample

ogrin__tt_025C_1v80.lib is Ogrin's own output, not a kit file: `ogrin characterize --flow flows/ci.toml`
wrote it in run ci-1c7692e-2026-12-20-1. The writer tests in src/characterize/write.rs merge constructed
results into it and compare the groups they did not run, byte for byte.

screen_ogrin__tt_025C_1v80.lib is a screening library, also Ogrin's own output: `ogrin characterize
--flow flows/full.toml --screen --corner tt_025C_1v80 --cell dlclkp_1,clkinv_1` wrote it to build/screen
in run full-4f31840-2026-12-21-5. It holds the delay, slew, capacitance and leakage of both cells and no
constraint table.
