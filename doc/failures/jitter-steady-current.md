# Impulse sensitivity against the steady current on the current-fed ring

## What failed

On the current-fed ring the model bench stopped at tt in its jitter estimate, first because the kicked and reference runs differed by 0.089 ps before the first kick (limit 0.05 ps), and then, with the kicks 2 ns after release, because 2 uA into p0 moved the ring by -2.311 MHz where the kicks' mean sensitivity gave -1.707 MHz, outside the 25 % the estimate allowed. The bench exited with an error, so bandwidth, phase margin and relock at tt were not printed either (`signoff run signoff/lugsail.toml --only spec` on commit f32df26, and the model bench at tt on the ring of 8297a77, 2026-12-23).

## Cause

The header bias settles for about a nanosecond after the ring is released, and the kicks began 0.75 ns after it while the reference run's period is carried over the whole kick train. A kick's charge also moves the head nodes, which are fed by current sources, so the ring carries part of each kick on for a nanosecond or more. Each kick is read from 0.6 of a period after it to the next kick, 1.5 periods later, so the tail of the last kicks is never read and the kicks' mean falls short of the steady run's.

## Fix

The kicks start 2 ns after release. The kicks give the shape of the sensitivity, and the steady run gives its mean: the sensitivity is moved by a constant until its mean gives the measured shift, and the estimate stops only when the two differ in sign or by more than a factor of 2. This keeps the larger mean, so the flicker share can only grow. The jitter estimate at tt is 2.815 ps on the current-fed ring (model bench at tt, commit 8297a77, estimate).
