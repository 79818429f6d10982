# Detector gain above 1.2 at small phase errors

## What failed

The detector bench reads the net on time of the pump (UP width less DN width) against the phase error of each cycle, after the net width at zero error, for errors of 2, 5, 10 and 20 ps of both signs (`pfd.gain_min`, `pfd.gain_max`). A dead zone would give a gain near 0. There is none, and the least gain is 1.07 to 1.12 over the corners. The greatest, always at 2 ps, is 1.204 at ss, over the 1.2 of the row pfd_gain_high (`signoff sim signoff/lugsail.toml pfd --corner ss`, commits baaa8b3 and 3a1a731, schematic). It is 1.200 at tt and 1.192 at ff.

## Cause

The output of the flip-flop that was set first falls later after the common reset than the output of the one set second. At tt the difference of the two falling edges is 0.35 ps at a 2 ps error, 0.9 ps at 5 ps, 1.5 ps at 10 ps and 2.0 ps at 20 ps, of the sign of the error, so it adds to the net width. At the same time the overlap of the two pulses shrinks by about 1.3 ps from zero error to a 2 ps error, most likely because the reset gate is slower when both of its inputs switch together (not traced further). The excess saturates near 2 ps, so the gain falls toward 1 for large errors.

The loop model takes a detector gain of 1. Near lock, where the errors are a few picoseconds, the transistor detector gives 1.1 to 1.2 times the model's charge.

## Fix

None yet. The gain at 2 ps also moved from 1.215 to 1.200 at tt when the bench changed from trapezoidal to Gear integration, so its last hundredth is at the bench's numerical resolution. No attempt on the flip-flops has been made.
