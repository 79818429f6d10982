# Duty search: a quick decision still moving at ss

## What failed

The first run of the duty bench from signoff/lugsail.toml at ss (schematic, commit 9b92d2b, 2026-12-22 02:04 to 02:23 UTC) stopped in seed 14, round 7: on one setting the detector's latch had resolved (xp 0.001 V, xm 0.665 V) but dec stood at 0.379 V at the end of the decision transient, which the bench refuses as not a logic level.

## Cause

The quick decision decks had just been shortened to clock the detector 30 ps in and stop at 140 ps with a 3 ps step, from 40 ps and 200 ps at 2 ps. At tt dec settles about 75 ps after the clock edge. At ss (125 C, 0.665 V) most decisions settle in time, but an input close to the trip point regenerates slowly, and that dec was still on its way: of the 1584 decisions the run made at ss, 5 ended more than 10 mV from a rail and 2 more than 50 mV.

## Fix

A quick deck whose latch has not resolved, whose dec lies between levels, or whose dec disagrees with the decision that the latch and the chop give (low for xp high in chop 0, high in chop 1) is run again with the same solver to the former stop of 0.4 ns, and the bench counts it under `decision_fallbacks`. A deck still late at 0.4 ns fails the bench.
