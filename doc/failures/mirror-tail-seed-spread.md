# Seeds off their frequency on the mirrored tail

## What failed

The CI run of e7dc074 (2026-12-23) stopped two benches. The duty bench at ff found seed 12's ring at 3.840 GHz in band 7, under the 3.85 GHz floor of its frequency range. The phases bench at ss found seed 8 at 4.0849 GHz at the control voltage that gives 4.00 GHz on the ring without offsets, outside its 2 % tolerance.

## Cause

The ring's control device reaches the tail through two mirrors at a small overdrive, and each mirror device carries its own 12 mV offset, so the tail current and with it the frequency of a seed move by up to about 2 % at a fixed control voltage (seeds 2.946 to 3.054 GHz at the 3.0 GHz point, phases bench at ss). Band 7 at ff sits at 3.94 GHz at the window middle, so the low seeds fell under the duty bench's floor.

## Fix

The duty bench takes band 8 at ff (4.14 GHz at the window middle). The phases bench runs a seed outside its tolerance once more at the control voltage that its own frequency error over the nominal ring's gain gives, as the loop would move it, and prints how many runs it moved (retuned_runs). The chip's band search and loop set band and voltage per chip, and the per-seed band choice of the duty and phases benches is later work.
