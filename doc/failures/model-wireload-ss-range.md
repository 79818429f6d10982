# No band holds 4.0 GHz at ss with doubled wire loads in the model bench

## What failed

With every wire load doubled (cwire 0.3 fF) the model bench at ss stopped with "no band holds 4.00 GHz", so bandwidth, phase margin and relock were not measured there (`signoff sim signoff/lugsail.toml model --corner ss --at cwire=3e-16`, commit c5f92ca, 2026-12-22, `doc/runs/wireload/model.txt`). The same bench on the ring before its standby gating gave 5.843 MHz at ss with doubled wire loads (commit a04d6f6).

## Cause

The model bench takes its band table at the bias window ends, which follow the supply: at ss the upper end is 0.4546 V, against the fixed 0.48 V at which the ring bench measures its top band (4.0211 GHz at ss with doubled wire loads on the gated ring). The gated ring is slower than the ring before it at both ends of its range at tt (2.3613 against 2.421 GHz at the bottom, 5.4643 against 5.552 GHz at the top, ring bench), and at 0.4546 V the top band no longer reaches 4.0 GHz with the doubled wires, so no band's window holds the target. This is a range limit of the ring within the bias window, not of the model, and the three-point tables, keeper offset and window load do not enter the band choice.

## Fix

None yet. The top band needs more reach at the bias window's upper end at ss (a faster top band, or the window's upper end nearer 0.48 V at ss); the ring and bias are outside the model's part.
