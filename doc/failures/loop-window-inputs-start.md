# Short runs pulled by the detector's window inputs

## What failed

In the CI run of b0b68b1 the loop bench gave locked = 0 at ss: the short run's offset went from 41.96 to -73.36 ps and the pump-off free run's from the same start to -95.76 ps, the bias line left its 10 % range (short_ibias_right = 0), and the correction was judged wrong. At tt the bench still gave locked = 1, but its short run ended at -37.99 ps against -48.22 ps free, where the run of 943da96 had ended at 2.71 ps against 44.45 ps (`doc/runs/ci.txt`, schematic).

## Cause

The duty detector's own window comparators take ctrl, vlo and vhi through 20 kOhm into 25 fF. The whole-core runs start from initial conditions without an operating point, and those three nodes had none, so they started at 0 V and charged from the filter and the bias. In the ss free run ctrl fell from 0.3712 to 0.3582 V within the first nanosecond and came back over some 20 ns, and the ring's frequency with it, which moved both runs' offsets by tens of picoseconds. On the chip these nodes sit at ctrl and the window ends, so the pull exists only in the bench.

## Fix

The whole-core runs give the three nodes initial conditions at the start voltage of ctrl and at the bias's window ends from the same operating point as the pump's nodes. The same ss free-run deck with those conditions kept ctrl within 0.05 mV of its start over 10 ns (a copy of the deck, schematic, 2026-12-21).
