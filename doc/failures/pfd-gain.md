# Detector gain above 1.2 at small phase errors

## What failed

The detector bench reads the net on time of the pump (UP width less DN width) against the phase error of each cycle, after the net width at zero error, for errors of 2, 5, 10 and 20 ps of both signs (`pfd.gain_min`, `pfd.gain_max`). A dead zone would give a gain near 0. There is none, and the least gain is 1.07 to 1.12 over the corners. The greatest, always at 2 ps, is 1.204 at ss, over the 1.2 of the row pfd_gain_high (`signoff sim signoff/lugsail.toml pfd --corner ss`, commits baaa8b3 and 3a1a731, schematic). It is 1.200 at tt and 1.192 at ff.

## Cause

The output of the flip-flop that was set first falls later after the common reset than the output of the one set second. At tt the difference of the two falling edges is 0.35 ps at a 2 ps error, 0.9 ps at 5 ps, 1.5 ps at 10 ps and 2.0 ps at 20 ps, of the sign of the error, so it adds to the net width. At the same time the overlap of the two pulses shrinks by about 1.3 ps from zero error to a 2 ps error. The excess saturates near 2 ps, so the gain falls toward 1 for large errors.

The waveforms of the internal nodes at ss show where the difference starts (probe runs of the bench's deck with the nodes saved, commit 2c14ea8, 2026-12-21, schematic). The common reset (reset_b falling) comes 6 to 7 ps after the later output rises, while the flip-flop set second is still settling. Its set node b (up_b or dn_b) is a few millivolts higher and its qb is still falling, so both return sooner than in the flip-flop set first. At a 2 ps error b stood at 59 mV in the first and 64 mV in the second when reset_b fell, and rose 0.22 ps later in the first. At 10 ps the values were 47 and 70 mV and the rises 0.95 ps apart. The output latch node q falls only when both b and qb are high. In this design b rises about 13 ps after qb and sets the q fall, and the q falls differed by 0.27 ps at 2 ps and 1.63 ps at 10 ps. The overlap is smaller at a small error because reset_b also falls sooner after the later output, 6.1 ps at a 2 ps error against 7.2 ps at zero error, and because the second flip-flop returns sooner.

The loop model takes a detector gain of 1. Near lock, where the errors are a few picoseconds, the transistor detector gives 1.1 to 1.2 times the model's charge.

## Fix

The three nmos of each set gate have 2 fins in place of 1, so b has settled lower when the reset comes, and the two nmos of each q pull-down have 4 fins in place of 2. The larger drain load on b would otherwise have lengthened the reset past the 60 ps of pfd_reset_max at ss. The stronger q pull-down wins that time back after b has risen, and it leaves b setting the q fall. A faster reset of b instead lets the still-falling qb set it, which raised the gain to 1.32 in a probe. gain_max is now 1.109 at tt, 1.118 at ss and 1.110 at ff, with every other detector row met (`signoff sim signoff/lugsail.toml pfd --corner C`, commit edfbad3, 2026-12-21, schematic; attempt record "pfd_gain_high").

The gain at 2 ps had moved from 1.215 to 1.200 at tt when the bench changed from trapezoidal to Gear integration, so its last hundredth is at the bench's numerical resolution.
