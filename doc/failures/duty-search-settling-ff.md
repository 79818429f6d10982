# Duty search: outputs at code 24 that do not settle at ff

## What failed

The run of the duty bench from signoff/lugsail.toml at ff (schematic, commit 7714125, 2026-12-22 03:25 to 03:46 UTC, `doc/runs/duty-ff.txt`) ended with three seeds whose output at code 24 had not settled after three more runs at the same codes: seed 8 out5, seed 9 out5 and seed 20 out2. The other 17 seeds finished, so the row is not measured at ff.

## What the waves show

An output counts as settled when windows one period long, a quarter period apart, agree within a tenth of its code step, about 0.21 mV of mean at ff. In each of the four runs of seed 8 at code 24, out5's window means (352.43 to 352.80 mV) hold for two or three windows and then jump by 0.2 to 0.35 mV, up or down, with no trend over 2.5 ns; seed 9 out5 (351.52 to 351.74 mV) and seed 20 out2 (355.12 to 355.40 mV) show the same steps. A jump of 0.28 mV between windows a quarter period apart is an edge that moved by about 0.1 ps from one period to the next. In the 17 seeds that finished, 64 of 218 output runs went on at the same codes, against 17 of 199 at tt.

## Cause

Not found. The steps do not shrink from run to run, so they are not the settling after a restart that `doc/failures/duty-search-settling-ss.md` describes. A pattern that repeats every two ring periods, such as the divide-by-2 on the ring's tap, would give steps in windows of one period, but it is not the whole story: out5's mean over two periods, read from each of seed 8's four runs at code 24, is 352.70, 352.69, 352.45 and 352.52 mV, and its falling edges lie 247.12 to 247.28 ps apart against a ring period of 247.19 ps. The output wanders by about 0.25 mV from run to run at this code, more than the tolerance.

## Still open

No fix has been tried. Longer runs at ff, to see whether the wander dies out or persists, come first; a wander that persists would be a property of the output path at ff in its own right, to be traced to its source in the circuit.
