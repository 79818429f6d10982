# Detector bench stopped where the wide latch switched

## What failed

Since the detector's set gates were made stronger for the row pfd_gain_high, the detector bench's 2 ps run stopped with "Timestep too small ... trouble with node ref" at tt (65.08 ns) and at ff (61.11 ns), and the bench ran the whole sequence again at 1 ps. The stopped run and the rerun cost 8.08 CPU minutes at tt and 8.02 at ff (`signoff sim signoff/lugsail.toml pfd`, commit c0aa8a4, schematic, 2026-12-22), against 3.48 and 2.92 for the run to the end at 2 ps after the fix below (commit 1084e1b).

## Cause

The tt deck was run again to the stop with every node saved from 64.9 ns. The stop came in the cycle with -60 ps of phase error, where the clear pulse of the reference edge reset the wide latch and the DN pulse of about 100 ps set it again, so wide fell and rose within 16 ps. The output of the logic gate that the bench hung on wide had only that gate's drains on it. It swung from 0.71 to 0.29 V within one 2 ps step, and had overshot to 0.75 V and -0.03 V in the steps before. ngspice names the first free node of the deck (ref), as the loop bench found when its own wide output was open.

## Fix

The bench loads wide with the loop bench's logic gate (`lugsail.decks.logic_input`), which puts cwire on wide and on the gate's output. With it the sequence runs to its end at 2 ps at tt, ss and ff. A run that still stops goes again at 1 ps. No circuit under analog/ was changed.

At 1 ps the loaded deck printed the figures of the unloaded one at tt to the last digit. At 2 ps the delays read 0.26 ps longer than at 1 ps, the reset delay 0.07 ps, the skew 0.008 ps and gain_max 0.003 higher, and the other figures agree within 0.1 ps. Trapezoidal integration at 2 ps, tried as well, ran to the end but moved gain_max by 0.014, so the bench keeps Gear's method. With 5 ps and `trtol=1` the run stopped at 13.1 ns, so 2 ps stays the bench's step.
