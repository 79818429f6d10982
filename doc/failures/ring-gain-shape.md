# Ring gain across the control window

## What failed

With ctrl on a single nmos beside the tail resistor, the relative slope of the frequency rose about 2:1 across the window. An exploration run at tt (stand-in loads, eight-fin stages, 2.5 kOhm tail, 8-fin control device) gave 0.23 /V at 0.25 V and 0.42 /V at 0.45 V. Kv/N is the relative slope times the 250 MHz reference, so the low end gave 57 MHz/V, under the 65 MHz/V floor, while the high end gave 104 MHz/V. Other tails (2.5 to 6 kOhm) and control devices (6 to 8 fins) only moved the ratio between 1.8 and 2.2.

## Cause

At 0.25 V the control nmos is below threshold and its conductance rises slowly, while at 0.45 V it is in moderate inversion. The tail voltage follows that conductance almost directly, because the ring's own load on the tail is much larger.

## Fix

A pmos from vdd to the tail, also gated by ctrl, injects a current that falls as ctrl rises. Its slope is largest at 0.25 V and small at 0.45 V, the opposite of the nmos. With 5 nmos fins at 40 nm and 3 pmos fins at 60 nm the relative slope was 0.42 to 0.44 /V at tt across the whole window in bands 0, 8 and 15 (exploration). The ring as it stands has the control nmos at 50 nm and a 2.8 kOhm tail, and the ring bench gives 91 to 102 MHz/V at tt, 82 to 92 at ss and 103 to 121 at ff in the bands in use.
