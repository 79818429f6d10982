# Ring attempts

Each row is one attempt at a figure the ring missed, in the order they were made. Rows marked exploration come from sweep decks with stand-in loads (an inverter of two 1-fin devices a side for each output buffer and a gate load for the divider) and a 2 ps step; frequency from them agrees with a 1 ps step within 0.1 %. Rows marked bench come from benches/ring.py with real output buffers and div2. All figures are from the schematic.

## Range and overlap

| Attempt | Change | Figures | Run |
|---|---|---|---|
| 1 | Ten-fin stages, 4-fin latches, 3.2 kOhm tail, binary varactor bank 6, 12, 24, 48 fins at 40 nm, no fixed varactor | fmax 3.94 GHz at ss (row 4.0), fmin 2.64 GHz at ff | exploration, ss and ff |
| 2 | Bank 3, 6, 12, 24 fins at 80 nm, fixed 6 fins at 80 nm | fmax 4.43 GHz at ss, fmin 2.66 GHz at ff, overlap 15 % at ff, band span up to 12.8 % at ff | exploration, all corners |
| 3 | Bank at 72 nm, fixed 8 fins, control device 5 fins, lift pmos 2 fins at 60 nm | fmin 2.37, 1.91, 2.75 GHz, fmax 5.41, 4.11, 6.84 GHz, overlap 23, 23, 17 % (tt, ss, ff) | exploration |
| 4 | Hold devices enlarged to 12 and 8 fins on every phase | fmax 5.15 GHz at tt, so about 3.9 GHz expected at ss | bench, tt |
| 5 | Fixed varactors 6 fins, lift pmos 3 fins | fmin 2.37, 1.90, 2.75 GHz, fmax 5.51, 4.15, 7.07 GHz, overlap 29.8, 29.7, 24.9 % (tt, ss, ff) | exploration |
| 6 | Same ring | fmin 2.37, 1.90, 2.75 GHz, fmax 5.49, 4.13, 7.06 GHz, overlap 30.1, 30.1, 25.0 % (tt, ss, ff), but Kv/N up to 131.8 MHz/V at ff | bench |
| 7 | Tail 2.8 kOhm, control nmos at 50 nm, band varactors at 69 nm, to bring Kv/N at ff under 130 MHz/V | fmin 2.45, 1.96, 2.85 GHz, fmax 5.50, 4.14, 7.07 GHz, overlap 24.1, 23.2, 19.7 % (tt, ss, ff) | bench |

Attempt 7 is the ring as it stands. The row (10 %) is met at every corner, and the aim of 25 % is missed by 1 to 5 points. The gain that Kv/N allows limits a band's span to about 10 % at ff, while the binary bank makes its largest step, 8.3 % at ff, between the two fastest bands. A larger overlap needs a smaller spread of the fast bands over the corners, and a reference on the fixed varactors' channels (0.2 of the supply from a divider) made it no smaller (ss 0.746 and ff 1.297 of tt for band 15, against 0.753 and 1.284 without it; exploration).

## Kv/N

| Attempt | Change | Figures | Run |
|---|---|---|---|
| 1 | Control nmos alone beside the tail resistor (2.5 to 6 kOhm, 6 to 8 fins) | relative slope rising 1.8 to 2.2 times across the window, 57 MHz/V at 0.25 V in the best case | exploration, tt |
| 2 | Lift pmos from vdd to the tail, 2 fins at 40 to 60 nm | flat or slightly falling slope, span 11 % at tt and 12.5 % at ff, so Kv/N near 140 MHz/V at ff | exploration |
| 3 | Control nmos 5 fins, lift 2 fins at 60 nm, with the larger hold devices | 64.9 MHz/V at 0.25 V in the 3.0 GHz band (limit 65) | bench, tt |
| 4 | Lift 3 fins at 60 nm | relative slope 0.42 to 0.44 /V at tt, 0.36 to 0.44 at ss, 0.45 to 0.50 at ff in bands 0, 8 and 15 (90 to 125 MHz/V) | exploration |
| 5 | Same ring | 98 to 113 MHz/V at tt, 92 to 102 at ss, 110 to 132 at ff | bench |
| 6 | Control nmos 4 fins, fixed varactors 5 fins | 79 to 113 MHz/V over the corners, but overlap 10.6 % at ff | exploration |
| 7 | Tail 2.8 kOhm, control nmos at 50 nm, band varactors at 69 nm | 91 to 102 MHz/V at tt, 82 to 92 at ss, 103 to 121 at ff | bench |
