# Duty search: outputs at code 24 that do not settle at ff

## What failed

The run of the duty bench from signoff/lugsail.toml at ff (schematic, commit 7714125, 2026-12-22 03:25 to 03:46 UTC, `doc/runs/duty-ff.txt`) ended with three seeds whose output at code 24 had not settled after three more runs at the same codes: seed 8 out5, seed 9 out5 and seed 20 out2. The other 17 seeds finished, so the row is not measured at ff.

## What the waves show

An output counts as settled when windows one period long, a quarter period apart, agree within a tenth of its code step, about 0.21 mV of mean at ff. In each of the four runs of seed 8 at code 24, out5's window means (352.43 to 352.80 mV) hold for two or three windows and then jump by 0.2 to 0.35 mV, up or down, with no trend over 2.5 ns; seed 9 out5 (351.52 to 351.74 mV) and seed 20 out2 (355.12 to 355.40 mV) show the same steps. A jump of 0.28 mV between windows a quarter period apart is an edge that moved by about 0.1 ps from one period to the next. In the 17 seeds that finished, 64 of 218 output runs went on at the same codes, against 17 of 199 at tt.

## Cause

The 3 ps time step, most likely. The deck of seed 8's fourth run at code 24 was run on for 4 ns (16 ring periods) by hand outside signoff (2026-12-22 04:00 to 04:06 UTC, same header, cells and start). With the bench's 3 ps largest step, every step at that size, out5's mean over each period lay between 352.34 and 352.66 mV with no trend, and the ring's period moved by 0.08 ps from period to period in a pattern that repeats every few periods; 247.19 ps is 82.4 steps, so the time grid slides 1.2 ps against the waveform each period. With a 2 ps largest step the same deck gave out5 352.72 mV in its first period, falling to 352.35 to 352.49 mV from the fifth on, and a period that alternates between 247.07 and 247.05 ps, the divide-by-2 on the tap setting a pattern two periods long. out0 and out3 stayed within 0.1 mV at either step. So at ff the one-period readings of some outputs scatter by about 0.3 mV at 3 ps, more than the tolerance, and by about 0.1 mV at 2 ps.

## Fix

An output that has not settled goes on at its codes at 2 ps (benches/duty.py, SETTLE_STEPS), where one period's mean scatters by about 0.1 mV, while every first run at a new code stays at 3 ps. Only the runs that settle an output cost the finer step. In the run of the bench at ff after the fix (commit 3aef4f7, 2026-12-22) seeds 8 and 9 settled every output, with 8 and 6 extra runs. The ff figure of that run is in `doc/runs/duty-ff.txt`.
