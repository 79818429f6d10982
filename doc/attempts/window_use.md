# window_use

Row window_use: half the largest step from the band in use to a neighbouring band plus the drift over 20 C, both at 0.35 V and as shares of frequency, against half the band's frequency span over the 0.22 to 0.48 V window, in the worst band in use, 80 % at most (ring bench). The same runs give kv_n_window, 65 to 130 MHz/V, which now takes the least and largest 20 mV slope at five control voltages.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | the ring as it stands (ada12f0) | 102.14 % at tt, 95.73 % at ss, 93.84 % at ff; kv_n_window 145.55 MHz/V at ff (band 4, 0.35 V) | ring bench, tt, ss and ff, bench at f5463db (doc/runs/ring-window-before.txt) |
| 2 | tail sinks whose current rises with temperature: an nmos on the tail with its gate at 0.23 to 0.35 V from a divider, or diode-connected, with and without the tail resistor | drift at tt -1284 to -1519 ppm/C against -1473 as drawn; the largest cut (no tail resistor, an 8-fin sink at 0.3 V) gave 70.0 % at tt but a span of 15.2 % (Kv/N near 180 MHz/V at ff) and band 15 at ss under 4.0 GHz | design deck, tt band 10, ff band 7, ss band 15 (doc/runs/ring-drift-design.txt, runs b, c, e) |
| 3 | the loads: no fixed varactors, no band varactors | drift -1454 and -1491 ppm/C, so the varactors carry none of it | design deck, tt band 10 (runs d1, d3) |
| 4 | a flatter tuning curve from the tail: tail resistor 1.5 to 6 kOhm, control nmos 4 to 8 fins at 50 and 70 nm, with and without a source resistor, lift pmos 4 to 6 fins at 60 to 100 nm | the slope always falls by a quarter to a third from its peak to 0.48 V; at equal peak slope the span grew by at most a tenth over the present tail, and no variant met window_use at ff with a secant slope under 2.65 GHz/V (166 MHz/V at N = 16) | design deck, ff band 7, ss band 15 (runs f, g, h, k, m, p, q) |
| 5 | lift pmos 4 fins, tail 2 kOhm, control nmos 4 fins (run p1) in the ring | kv_n_window 75.12 to 127.46 MHz/V at ff, but 55.64 MHz/V at ss; window_use 100.94 % at ff and 109.86 % at ss | ring bench, ff and ss, not committed (doc/runs/ring-drift-design.txt) |
| 6 | control nmos through a 1:1 pmos mirror and a 4:15 nmos mirror into the tail, lift 5 fins at 80 nm, tail 2.4 kOhm, for kv_n_window (e92cf91) | 116.17 % at tt, 105.55 % at ss, 100.18 % at ff, drift -1532.4, -953.8 and -1657.9 ppm/C; kv_n_window met at all three (90.99 to 122.75 MHz/V) | ring bench, tt, ss and ff (doc/runs/ring-window-mirror.txt) |

The best figure is attempt 1. Attempt 6 is the ring as it stands, because it meets kv_n_window: its slope varies by at most 1.32 times within a band in use, but the bands span 4 to 6 % less over the window (10.32 to 10.44 % of frequency at tt against 10.95 to 11.11 %), because the old curve took part of its span from a peak over 130 MHz/V at ff, while the band steps and the drift stayed. With the stages gated in standby (headers and feet, merged at 2b39a2e) the ring gives 107.85 % at tt, 99.07 % at ss and 95.18 % at ff, and kv_n_window misses at tt (130.28 MHz/V) and ff (146.93) (doc/runs/ring-window-gated.txt). The failure note on the ring's drift against its window gives the cause.
