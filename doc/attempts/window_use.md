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
| 7 | the stages' whole current through headers that mirror a pmos diode carrying a current rising with temperature (nmos on a diode stack), a falling one and the control current; feet on vss, latches on the headers and feet (alternate of analog/ring.sp, not committed) | drift -15 to -942 ppm/C; window use 32 to 70 % in the tt and ff bands but 92.7 % in band 15 at ss, where the band spans 6.65 %; the spans at ff are 2.1 to 2.5 times those at ss in every sizing, so kv_n_window cannot hold at both | design deck, runs v1 to v7 (doc/runs/ring-drift-choice.txt) |
| 8 | headers carrying only the current rising with temperature, the control current on the tail as before, latch pmos on the headers; then fixed varactors 1 fin, band varactors 2, 4, 8 and 16 fins, ntemp 6 fins at 20 nm, tail resistor as a 3-fin nmos | 66.4 % at tt (band 11), 60.7 % at ss (band 15), 60.0 % at ff (band 8), spans 9.7 to 10.2 %; 153.0 % at ss_cold, where ntemp's current falls away at -40 C | design deck, runs h1 to h7 |
| 9 | a floor current beside ntemp, two, four or six 150 nm nmos in series with their gates on en_on | the floor trades ss_cold against tt and ff: two in series give 72.0 % at ss_cold but 84.5 % at tt and 85.3 % at ff, six give 74.2, 64.5 and 71.7 % at tt, ss and ff and 116.8 % at ss_cold | design deck, runs h8 to h10 |
| 10 | run h10 in the ring (783cdc4) | 68.36 % at tt, 71.46 % at ss, 65.93 % at ff, 69.65 % at ff_hot_low, 65.85 % at ff_slow_rc, 70.84 % at ss_fast_rc; ss_cold stopped, because the ring had not started by the first segment | ring bench (doc/runs/ring-window-current-fed.txt) |
| 11 | start-up kick on the header bias, the ring bench's first segment 0.4 ns later, headers 108 fins (6878f55) | 68.77 % at tt, 69.16 % at ss, 63.74 % at ff, 68.21, 63.62 and 68.72 % at ff_hot_low, ff_slow_rc and ss_fast_rc, 141.65 % at ss_cold; the standby bench then gave 46.7 uA in the ring (failure note on the latch pmos in standby) | ring bench and standby bench at tt (same record) |
| 12 | latches back on the rails (e2ffcc9) | 63.99 % at tt, 67.91 % at ss, 57.64 % at ff, drift -461.2, -417.2 and -414.2 ppm/C; 65.96 % at ff_hot_low, 57.58 % at ff_slow_rc, 67.26 % at ss_fast_rc, 97.61 % at ss_cold (+712.8 ppm/C); with doubled wires 64.57, 68.11 and 60.05 %; kv_n_window 76.76 to 124.21 MHz/V at all seven; standby ring 0.0534 uA at tt | ring bench (same record) |
| 13 | on attempt 12, the floor as two to five devices in series, and two in series with headers of 100 or 96 fins or fixed varactors of 2 or 3 fins | two in series give 64.3 % at ss_cold, 73.9 % at tt, 71.0 % at ff and 71.8 % at ss in band 14 or 9 or 6, but band 0 at ff would start near 3.04 GHz, over range_low; with the speed taken back ss_cold returns to 90.8 to 100.9 % | design deck, runs f2 to f5, f2h100, f2h96, f2x2, f2x3 (doc/runs/ring-drift-choice.txt) |
| 14 | attempt 12 with its header bias of many separate devices at four times its current and each header in 27, for the frequency spread under mismatch (8297a77) | 64.91 % at tt, 67.93 % at ss, 59.14 % at ff, drift -433.3, -383.5 and -380.3 ppm/C; 97.65 % at ss_cold (+710.1 ppm/C) | ring bench in the spec run of commit 8297a77 and make crossings-ring |

Attempt 14 is the ring as it stands, attempt 12 with its bias split for mismatch. It meets window_use at tt, ss and ff and at three of the four crossings. At ss_cold it misses with 97.61 %, against 131.07 % on the ring of attempt 6, because the header bias's current that rises with temperature falls away at the slow process and -40 C (attempts 9 and 13). The failure note on the ring's drift against its window gives the design.
