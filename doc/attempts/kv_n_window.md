# kv_n_window

Row kv_n_window: the ring's gain divided by N, 65 to 130 MHz/V, taken as the least and largest of five 20 mV slopes at 0.22, 0.285, 0.35, 0.415 and 0.46 V in the bands in use for N = 12, 14 and 16 (ring bench). Each row gives window_use with it, because both come from the same runs.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | the ring gated in standby as it stood (2b39a2e): tail 2.8 kOhm, control nmos 5 fins at 50 nm on the tail, lift 3 fins at 60 nm | 83.15 to 130.28 MHz/V at tt, 70.33 to 110.54 at ss, 92.30 to 146.93 at ff, missed at tt and ff; window_use 107.85, 99.07 and 95.18 % | ring bench, tt, ss and ff (doc/runs/ring-window-gated.txt) |
| 2 | plain tails with the control device on the tail: control nmos 8 fins at 100 nm, 10 fins over a 1.5 kOhm source resistor, lift 5 fins, lift and control device both degenerated, tail 2 kOhm | estimated peak 1.58 to 2.40 times the least slope at the worst corner, and no variant both under 130 MHz/V at ff and over 65 at ss; window_use not measured | DC sweep against a stand-in for the stages, on 7deadd6 (doc/runs/ring-tail-design.txt, part 2) |
| 3 | control nmos 2 fins at 150 nm through a 1:1 pmos mirror and a 4:15 nmos mirror into the tail, lift 5 fins at 80 nm, tail 2.4 kOhm, enable switch on the control branch (e92cf91) | 90.99 to 108.83 MHz/V at tt, 76.50 to 102.96 at ss, 102.61 to 122.75 at ff, met at all three; window_use 116.17, 105.55 and 100.18 % | ring bench, tt, ss and ff (doc/runs/ring-window-mirror.txt) |

Attempt 3 is the ring as it stands. The failure note on the ring's gain peak gives the cause of attempts 1 and 2. Attempt 5 in the attempts record of window_use (lift 4 fins, tail 2 kOhm, control nmos 4 fins) had met the row at ff and missed it at ss (55.64 MHz/V).
