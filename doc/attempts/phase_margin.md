# phase_margin

Row phase_margin: open-loop phase margin of at least 50 deg at N = 12, 14 and 16, at the ring's gain at both window ends and at slopes from 0.29, 0.35 and 0.41 V (model bench). It was met at tt, ss and ff and missed at two of the four crossings, where the resistors and capacitors are 20 % low (failure note "Phase margin at the fast-passive crossings").

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | the filter as it stood: R 6.8 kOhm, C1 10 pF, C2 0.5 pF (zero at 2.34 MHz before the passives' spread) | ss_fast_rc 43.31 deg (N = 12, upper window end, Kv/N 60.14 MHz/V, crossover 1.06 times the zero), ff_hot_low 49.03 deg; ff_slow_rc 63.99 deg with 12.285 MHz; tt, ss and ff 59.25, 60.06 and 54.59 deg in the CI run of dcb19b7 | model bench at three crossings and ss, 2026-12-23 (doc/runs/model-zero-before.txt) |
| 2 | R 7.8 kOhm and C1 13 pF (zero at 1.57 MHz), chosen with the loop model on the parameter files of attempt 1 | screen: ss_fast_rc 53.71 deg, ff_hot_low 58.99 deg, bandwidth 5.72 to 14.09 MHz; bench: tt 66.10 deg and 8.380 MHz, ss 66.65 deg and 6.020 MHz, but relock 1.056 us at ss, over the relock row's 1 us | model bench at tt and ss, commit 5e71e8a (doc/runs/model-zero-13p.txt), screen (doc/runs/zero-placement.txt) |
| 3 | R 8.2 kOhm, C1 back at 10 pF, C2 0.25 pF (zero at 1.94 MHz, the pole of R and C2 at 80 MHz) | tt 66.79, ss 67.77, ff 62.43 deg; ss_cold 69.08, ff_hot_low 57.49, ff_slow_rc 69.65, ss_fast_rc 51.78 deg | model bench at tt, ss and ff, commit acb7606 (doc/runs/model-zero-tt.txt, model-zero-ss.txt, model-zero-ff.txt), and at the crossings (doc/runs/crossings/model-*.txt) |

Attempt 3 is kept. The crossover at the least gain of ss_fast_rc now lies 1.42 times above the zero, and phase margin is met at every corner and crossing. The bandwidth stays inside 5 to 15 MHz, from 6.290 MHz at ss to 14.309 MHz at ff_slow_rc, and relock at ss takes 0.976 us with the band held.

## Choice

The pump current is set by the bias resistor, so with the passives 20 % low Ip·R and the crossover stay where they were while the zero 1/(2·pi·R·C1) rises by 56 %. Either R or C1 can lower the zero, and each has its own limit:

- C1 slows the relock. After standby the drift's frequency error is integrated onto C1, and the slowest closed-loop pole lies near 1/(R·C1). On the ss parameter file the relock took 0.912 us with R·C1 as drawn, 0.944 us with C1 10 % larger, 0.968 us with R 20 % larger and 1.056 us with both of attempt 2. ss has the largest R·C1 of all corners (both passives at 1.2), so it sets the limit.
- R raises the bandwidth with Ip·R. ff_slow_rc (ff models, -40 C, passives at 1.2, Kv/N up to 140 MHz/V) gave 12.285 MHz with 6.8 kOhm and reaches 14.31 MHz with 8.2 kOhm.
- C2 is free of both. Halving it moves its pole up and adds about 2 degrees at ss_fast_rc, and it lowers the bandwidth at ff_slow_rc by about 0.6 MHz, because the peaking falls. The ripple on ctrl doubles, so the pump bench's reference spur at tt rose from -88.63 to -82.93 dBc (limit -35 dBc, doc/runs/pump-tt-8k2.txt), and the longest pulse that does not clip at tt fell from 375 to 186 ps.

With R·C1 held to 1.2 times its former value by the relock at ss, a larger R and the smaller C2 give the most phase margin that the bandwidth at ff_slow_rc allows. The screen (`benches/design/zero_placement.py`) scales R, C1 and C2 on the model bench's own run folders, keeps every measured gain and current, scales the droop with 1/C1 and runs the bench's relock sweep in Icarus. It gave the bench's figures exactly where both ran (tt with 6.8 kOhm, ss with 7.8 kOhm and 13 pF, and ff_hot_low with 8.2 kOhm).

The planted case at half the resistor (4.1 kOhm) misses the row at tt with 44.67 deg (make rzero-half, commit acb7606, doc/runs/rzero-half-tt.txt), and the screen on the ss parameter file of attempt 1 gives 45.76 deg (doc/runs/zero-placement.txt).
