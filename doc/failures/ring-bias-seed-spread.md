# Header bias of the current-fed ring under mismatch

## What failed

On the first current-fed ring the duty bench stopped at tt, ss and ff, because a seed's ring ran so much slower than the nominal ring that its first run held only one period where the bench times two (`a phase rises 1 times after 2.426e-10 s`). Seed 3 at tt ran at 3.4 GHz in the band where the nominal ring runs at 4.1 GHz, and seed 15 at 4.50 GHz (`signoff run signoff/lugsail.toml --only spec` on commit f32df26, 2026-12-23, schematic; deck runs in `doc/runs/ring-seed-spread.txt`). The phases bench stopped at ss on the same ring, where the outputs' falling intervals of seed 1 still moved by 0.403 ps over the three measured periods.

## Cause

Every device carries its own 12 mV offset whatever its size, so only more separate devices average it. The whole ring's rising edges now follow one reference: ntemp (one 6-fin device near its threshold), the two diodes that set its gate, the 32-fin pmos diode and one 108-fin header a stage pair. A 12 mV offset on ntemp alone moves its current by about a fifth. The design deck `benches/design/ring_seed_spread.py` (the ring alone at 0.35 V in the band of 4.0 GHz, seeds 1 to 8, tt) gave a frequency spread of 6.53 % rms and 20.4 % from the slowest seed to the fastest, against 1.0 % and 2.8 % on the ring with the tail alone (commit 98420f7, band 11).

## Fix

The reference is built of many separate devices and scaled up four times, and each header is 27 devices of 4 fins. With the same deck: ntemp, the vref stack, the pmos diode and the headers split at their former size gave 3.40 % rms, the reference at four times its current 2.46 %, headers in twelve 1.63 %, and headers in 27 1.77 % (range 5.43 %). Merged decks join each run of equal parallel devices again, so the nominal ring is the same circuit apart from the reference's current. The bias branch draws four times its former current, about a fifth of the ring's.
