# Attempts at bandwidth

The row asks for a closed-loop bandwidth of 5 to 15 MHz and a phase margin of at least 50 degrees at every corner and at N = 12, 14 and 16, judged by the model bench at the ring's gain at both window ends and at slopes from 0.29, 0.35 and 0.41 V in every band in use.

| Attempt | Change | Bandwidth (tt, ss, ff) | Phase margin, least (tt, ss, ff) | Relock (tt, ss, ff) | Run |
|---|---|---|---|---|---|
| 0 | None. The model bench judged the loop at the window ends only, where the tuning curve is flattest, and gave 8.46, 6.73 and 11.66 MHz. The review of the control-window change (RW-1) found the gain peaking inside the window at ff, and the bench now takes the interior slopes as well. | 13.078, 6.731, 16.386 MHz (16.386 MHz at the 0.35 V slope at ff, Kv/N 145 MHz/V) | 63.12, 64.32, 60.72 deg | band stepped after 1.208 us, 0.864 us, 0.712 us | stopped CI run of 8131d23 (doc/runs/ci-8131d23-stopped.txt) for the window ends; CI run of 943da96, 2026-12-21 (doc/runs/ci.txt) |
| 1 | Zero resistor `rzero` from 8.5 to 7.2 kOhm, which lowers Ip·R by 15 % with the pump current, C1 and C2 unchanged | 7.502, 5.879, 14.201 MHz, the figure with the least margin at each corner (7.50 to 11.15, 5.88 to 8.82 and 10.07 to 14.20 MHz over N and the gain points) | 59.77, 61.72, 56.52 deg | band stepped after 1.152 us, 0.832 us, 0.704 us | model bench at tt, ss and ff, commit 56b31ee, 2026-12-21 (doc/runs/model-tt.txt, model-ss.txt, model-ff.txt, the last record in each) |
| 2 | Zero resistor from 7.2 to 6.8 kOhm, screened on the loop model with the model bench's parameter files and gains of commit 3da7067 (5.65 to 13.62 MHz), to re-centre the bandwidth within the row (Design review, RM-7). The flatter tuning curve did not come: the ring was gated in standby and otherwise left as it was, so the peak at 0.35 V stays (138.96 MHz/V at ff). | 7.250, 5.406, 13.799 MHz (5.41 to 13.80 over N and the gain points) | 57.99, 59.46, 53.64 deg | 0.816 us (band 11 held), 0.912 us, 0.784 us | model bench at tt, ss and ff, commit 0fcfdbc, 2026-12-22 (doc/runs/model-tt.txt, model-ss.txt, model-ff.txt, the last record in each) |
| 3 | R 7.8 kOhm and C1 13 pF, to lower the zero for the phase margin at the fast-passive crossings (phase_margin attempt 2) | 8.380, 6.020 MHz, ff not run | 66.10, 66.65 deg | band stepped on three dies at tt, 1.056 us at ss | model bench at tt and ss, commit 5e71e8a (doc/runs/model-zero-13p.txt) |
| 4 | R 8.2 kOhm, C1 10 pF, C2 0.25 pF (phase_margin attempt 3) | 8.838, 6.290, 13.331 MHz; 7.383, 8.158, 14.309 and 6.347 MHz at ss_cold, ff_hot_low, ff_slow_rc and ss_fast_rc | 66.79, 67.77, 62.43 deg | band stepped on three dies at tt and one at ff, 0.976 us at ss | model bench at tt, ss, ff and the crossings, commit acb7606 (doc/runs/model-zero-*.txt, doc/runs/crossings/model-*.txt) |

Attempt 4 is kept, for the phase margin at the crossings (phase_margin attempts). It leaves 25.8 % above the lower limit at ss and 4.6 % below the upper limit at ff_slow_rc. Before it, attempt 2 was kept. It met bandwidth and phase margin at every corner with 8.1 % to the lower limit at ss and 8.0 % to the upper at ff, and it leaves 3.6 degrees of phase margin at ff. On the same parameter files the screen gives 4.955 MHz at ss with the pump current 10 % low and 15.081 MHz at ff with it 10 % high, so a pump current spread of 10 % (RM-2, RM-7) still leaves the row out of reach from either end, and 7.2 kOhm would miss the upper end by more (15.58 MHz before the gating). The spread of 2.55 to 1 comes from the ring's gain over the window, which Ip·R cannot narrow. Attempt 1 met both rows at ss and ff, and the figures it printed at tt lie inside both limits. The tt run was stopped by the bench's 60-minute time-out in the jitter estimate, after it had printed every loop figure, on a machine loaded about 13 processes deep on 8 cores, so signoff holds the tt rows as not measured and tt has to run again. Every figure comes from the model with parameters from the schematic blocks.

## Screening

The candidates were screened on the loop model (`bandwidth` and `phase_margin` of `lugsail/loopmodel.py`) with the gains, pump currents and filter values printed by the CI run of 943da96, before any bench ran. Over the corners, N and the five gain points the bandwidth spreads 2.43 to 1, mostly from Kv/N (72 to 145 MHz/V), against the 3 to 1 that the row allows. R, C1 and C2 barely change the spread, so Ip·R only places it.

| R | C1 | Bandwidth, ss least to ff most | Phase margin, least (ff) | Relock at ss |
|---|---|---|---|---|
| 8.5 kOhm | 10 pF | 6.73 to 16.39 MHz | 60.7 deg | 0.864 us |
| 7.5 kOhm | 10 pF | 6.06 to 14.67 MHz | 57.7 deg | 0.840 us |
| 7.2 kOhm | 10 pF | 5.88 to 14.20 MHz | 56.5 deg | 0.832 us |
| 7.0 kOhm | 10 pF | 5.76 to 13.90 MHz | 55.7 deg | 0.824 us |
| 7.0 kOhm | 12 pF | 5.57 to 13.44 MHz | 59.3 deg | 0.872 us |
| 6.5 kOhm | 10 pF | 5.48 to 13.18 MHz | 53.4 deg | |

C2 of 0.4 pF in place of 0.5 pF adds about 1 degree and lowers both ends by about 1 %. The relock figures are the model's relock case in Icarus on the ss parameter file of attempt 1 with R, C1 and the droop (which scales with 1/C1) changed. The ff parameter file gives 0.704 us at 7.0 kOhm and 0.712 us at 8.5 kOhm.

The filter resistor was lowered rather than the pump current. The pump current and the bias stay as they were, and relock becomes slightly faster, because the slow closed-loop pole lies near 1/(R·C1). The same 15 % taken from the pump current (rset 26.5k to 31k, as proposed in RW-1) gives 5.81 to 14.00 MHz with 2.5 degrees more phase margin in the model, but relock takes 0.872 us at ss, since the pump then charges C1 more slowly, and every pump figure moves. A larger C1 holds the phase margin, but it slows relock by about 24 ns a picofarad at ss and grows the largest capacitor, so C1 stays at 10 pF. 7.2 kOhm leaves 5.3 % to the upper limit at ff and 17.6 % to the lower at ss with 6.5 degrees of phase margin in hand. 7.0 kOhm would balance the two ends better at the cost of 0.8 degrees.

The model takes R from `rzero` alone. The hold switch in series adds 30 to 170 Ohm from 0.29 V to the upper window end, and at the lower end 0.52 kOhm at tt, 0.34 kOhm at ss and 0.96 kOhm at ff, where the gain is lowest (ngspice sweep of benches/design/pump_hold_switch.sp, schematic, tt, ss and ff, commit ebd8436, 2026-12-21, doc/runs/hold-switch.txt). With the switch added to R at each gain point the screen gives 5.92 to 14.34 MHz and at least 57.1 degrees, so the row still holds.

The pump bench carries the filter, so it was run again with 7.2 kOhm at ff, ss and tt (schematic, commits 3b68061 to 3ef94cf with the circuit of 56b31ee, 2026-12-21, doc/runs/pump-rzero-7k2.txt). Its four rows stay met. The reference spur is -84.25, -84.68 and -88.45 dBc at tt, ss and ff, against -84.21, -84.66 and -88.33 dBc with 8.5 kOhm in the CI run of 943da96.

With 6.8 kOhm the pump bench at tt meets its four rows: reference spur -87.90 dBc, matching 0.806 %, enable 0.5 ns, preset settling 292.9 ns (schematic, commit 704efa0, 2026-12-22, doc/runs/pump-rzero-6k8.txt). It was not run at ss and ff.
