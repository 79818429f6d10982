# Loop model

The loop model is the Python part of the model (`lugsail/loopmodel.py`). It takes the blocks' parameters from the model bench at the same corner and gives alpha and beta of the charge-pump map for each N, the map's fixed point and overload, the agreement of Gardner's linear model with the map, the bandwidth and phase margin of the sampled loop with C2, the clipping of the control node, and the phase-step response that the loop bench compares with the transistor settling run. The SystemVerilog real-number model and the relock case belong to the logic work and read the same parameter file.

## Parameters

The model bench (`benches/model.py`, bench `model`) measures every block through the corner's header and netlist and writes `loop.params` into its run folder, one `name value` pair a line in SI units. Every key is required, and a missing, repeated or unreadable line is an error.

| Key | Measurement |
|---|---|
| `vlo`, `vmid`, `vhi` | bias operating point, loaded by the pump and filter |
| `r`, `c1`, `c2` | the filter's values in the netlist, times the corner's `rscale` and `cscale` |
| `ip_up`, `ip_dn` and their `_lo`, `_hi` forms | pump current into a forced control node at `vmid`, `vlo` and `vhi`, from the mean of a 0.5 ns UP and DN pulse less the idle current, each voltage from its own operating point |
| `ctrl_min`, `ctrl_max` | the control range, swept in 50 mV steps, in which both currents stay within 10 % of their value at `vmid` |
| `pfd_delay`, `pfd_reset` | reference edge to UP, and the overlap of UP and DN at zero phase error, with the detector's outputs loaded by the pump |
| `div_delay` | tap rise to feedback fall through div2 and div678 at N = 16 and 4 GHz |
| `f_lo_b`, `f_hi_b` | the ring with its buffers and divide-by-2 in each band at `vlo` and `vhi` (the ring bench's sweep) |
| `drift_per_c` | the ring in the band used at N = 16 at `vmid`, at the corner's temperature and 20 C toward the other end of the range (down from 125 C, up from 25 C and -40 C) |
| `droop_lo`, `droop_hi` | current into the held node in standby from an operating point with the node held at `vlo` and `vhi`, divided by C1 (see the note on shunts below) |
| `preset_time` | preset from a discharged filter until the control node stays within 1 mV of `vmid` |
| `bias_time` | bias start from its enable (the bias bench's enable case) |
| `duty_k`, `trim_step` | the eight outputs at trim code 16, and the mean change per code from 16 to 20 |
| `comparator_offset` | the duty comparator with the control node ramped from 10 mV below `vlo` to 10 mV above and back over 50 reference cycles, the mean of the two trips, so the lag of the averaging sections cancels |

The oscillator gain for alpha, beta, bandwidth and margin is the local slope of the ring at both window ends (0.25 and 0.45 V, 20 mV steps) in the band that each N settles in, divided by N.

## Discrete-time map

With C2 left out, the loop is the discrete-time nonlinear map of the second-order charge-pump PLL (Charge-pump phase-locked loop, encyclopedia article in Hindi, section Discrete-time nonlinear model of the second-order CP-PLL, after Kuznetsov, Matveev, Yuldashev and Yuldashev, Nonlinear analysis of charge-pump phase-locked loop: the hold-in and pull-in ranges, 2021). The state after the k-th detector pulse is p, the signed pulse width over Tref (positive for UP, the reference leading), and u, the oscillator frequency over the reference frequency less one. Two numbers set the loop:

    alpha = Kvco·Ip·Tref·R        beta = Kvco·Ip·Tref²/(2·C1)

where Kvco is referred to the divider output (Hz/V of the feedback clock). After an idle interval at 1 + u, the next pulse starts on whichever edge comes first. A DN pulse ends on the reference edge and lasts exactly the time by which the oscillator edge led. An UP pulse ends on the oscillator edge, which its own proportional kick brings forward, so its width solves beta·p² + (1 + u + alpha)·p = (1 + u)·lag. The pulse then moves u by 2·beta·p. The map is piecewise linear at zero with a slope that differs with the sign of p by the factor 1 + alpha, which is 1.14 to 1.23 over the corners.

The only fixed point is (0, 0). The bench searches for fixed points from a 9 by 9 grid of starts over p in (-0.9, 0.9) and u in (-0.5, 0.5) at both window ends for every N, and fails when it finds another. The map is overloaded when the oscillator's frequency reaches zero within a cycle, that is for p > 0 and u < 2·beta·p - 1, or for p < 0 and u < alpha - 1. The bench prints the least distance (`map_overload_margin`) of the slowest frequency of each band in use from these bounds for any pulse shorter than a period.

## Gardner's linear model

Gardner's averaged model (Gardner, Charge-pump phase-lock loops, IEEE Transactions on Communications, 1980, as given in the encyclopedia article, section Continuous-time linear model of the second-order CP-PLL and Gardner's conjecture) gives the phase error after a step as theta_e/theta_ref = s/(s + Kvco·Ip·(R + 1/(C1·s))). The model compares it at the reference edges with the map's pulse widths after a step of 0.2 % of a period, of either sign, and prints the largest difference as a share of the step (`gardner_pct`). The map's UP pulses are shorter than Gardner's error by about the factor 1 + alpha, because the proportional kick acts within the pulse that causes it, so an UP step differs by 13 to 19 % over the corners and a DN step by about 5 %. The check passes (`gardner_agrees = 1`) within 20 %, the share the specification allows between model and transistors.

## Sampled loop with C2

Bandwidth and phase margin are those of the sampled loop. Each pulse is taken as a charge impulse Ip·e at a reference edge, and the feedback edge is sampled once a period, so the loop gain is the z-transform of the oscillator phase that an impulse leaves at later edges:

    L(z) = Kvco·Ip·Tref·[ Tref/(C1 + C2)·z⁻¹/(1 - z⁻¹)² + R·(C1/(C1 + C2))²·(z⁻¹/(1 - z⁻¹) - a·z⁻¹/(1 - a·z⁻¹)) ]

with a = exp(-Tref/(R·C1·C2/(C1 + C2))). With C2 = 0 this is alpha·z⁻¹/(1 - z⁻¹) + 2·beta·z⁻¹/(1 - z⁻¹)², the linear map for DN pulses. The phase margin is 180 degrees plus the angle of L at its first unity crossing, and the bandwidth is the highest frequency at which |L/(1 + L)| is still -3 dB. The tests check both against a case worked by hand with C2 = 0 (alpha 0.2, beta 0.004: crossing 8.274 MHz, margin 73.40 degrees, bandwidth 10.79 MHz).

The bench prints `bw_nN_lo_mhz`, `bw_nN_hi_mhz`, `pm_nN_lo_deg` and `pm_nN_hi_deg` at both window ends for N = 12, 14 and 16, then `bw_nN_mhz` and `pm_nN_deg` for each N, and `bw_mhz` and `pm_deg` for the rows: the bandwidth with the least margin to 5 and 15 MHz, and the least phase margin.

## Clipping

A pump pulse of width w from a settled filter at v takes the control node to

    v + Ip·( w/(C1 + C2) + R·(C1/(C1 + C2))²·(1 - exp(-w/tau)) ),   tau = R·C1·C2/(C1 + C2)

at its end. The control node clips when a pulse from either window end, away from the middle, passes the pump's compliance range (`ctrl_min`, `ctrl_max`). The bench prints the longest pulse that stays inside from both ends (`unclipped_pulse_ps`) and whether a 2 ns pulse clips (`clip_2ns`), which it must. The series R-C map alone would put the whole Ip·R (about 0.43 V, twice the window) on the node at once, and only C2 keeps the short pulses of a locked loop inside.

## Phase-step response

The loop bench compares its settling run with an event-driven model that carries C2, the measured source and sink currents, the detector's delay and reset overlap, and the gain of the fitted tuning curve at the preset voltage. Between events the filter and the oscillator phase follow the exact solution for a constant pump current (a matrix exponential). The detector raises UP a delay after each reference edge and DN a delay after each feedback edge, clears both a reset time after the later of the two, and a feedback edge falls where the divided phase passes a whole cycle. The model starts at the frequency the settling run shows over its first feedback period: its start voltage is solved so that its own first period equals the measured one, so a preset error reaches both alike (Design review, finding DR-12). `agreement_pct` is the largest difference of the two phase-error trajectories, over all reference edges of the run, as a share of the 100 ps step. `agreement_from_preset_pct` is the same with the model started at the preset voltage itself, the comparison that finding rejects. The trajectories are written to `agreement.csv` in the run folder.

`make loop-preset-offset CORNER=tt` runs the settling run again with the control node started 5 mV above the preset (`--preset-offset`, no short transistor run) and prints both figures for it and the shift of `agreement_pct` from the run without the offset. The target passes when the shift is under 5 points.

## Results

The figures below come from the model (`lugsail/loopmodel.py`) with parameters from the schematic blocks at each corner, in the model bench runs recorded in `doc/runs/model-tt.txt`, `model-ss.txt` and `model-ff.txt`.

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth, least margin over N and window ends (`bw_mhz`) | 10.521 MHz | 7.704 MHz | 13.742 MHz |
| phase margin, least (`pm_deg`) | 63.84 deg | 64.81 deg | 61.28 deg |
| bandwidth at N = 12, 14, 16 | 9.523, 10.384, 10.521 MHz | 7.955, 7.879, 7.704 MHz | 13.695, 13.742, 13.609 MHz |
| phase margin at N = 12, 14, 16 | 63.84, 63.92, 63.95 deg | 64.87, 64.85, 64.81 deg | 61.28, 61.37, 61.34 deg |
| Kv/N at N = 16, 0.25 and 0.45 V | 95.06, 102.93 MHz/V | 89.86, 82.18 MHz/V | 104.17, 119.55 MHz/V |
| alpha and beta at N = 16, 0.45 V | 0.18268, 0.004298 | 0.13562, 0.002216 | 0.22820, 0.008390 |
| overload margin of the map (`map_overload_margin`) | 0.7707 | 0.8029 | 0.7265 |
| Gardner against the map, 0.2 % step (`gardner_pct`) | 15.45 % | 13.17 % | 18.73 % |
| longest unclipped pulse from a window end (`unclipped_pulse_ps`) | 635.8 ps | 658.5 ps | 346.9 ps |
| 2 ns pulse clips (`clip_2ns`) | 1 | 1 | 1 |
| pump compliance (`ctrl_min_v`, `ctrl_max_v`) | 0.1881, 0.6030 V | 0.1946, 0.5548 V | 0.2054, 0.6415 V |
| pump source and sink at vmid | 52.561, 51.838 uA | 40.511, 40.383 uA | 71.509, 68.844 uA |
| detector reset overlap | 43.78 ps | 58.02 ps | 34.65 ps |
| divider delay | 72.61 ps | 95.77 ps | 57.42 ps |
| hold droop at vlo and vhi | 0.3212, 0.2558 mV/ms | 0.5069, -1.2837 mV/ms | -0.1124, -0.4111 mV/ms |
| oscillator drift | -1304.0 ppm/C | -798.0 ppm/C | -1656.1 ppm/C |
| CPU time of the bench | 10.35 min | 10.17 min | 14.01 min |

Bandwidth and phase margin are met at all three corners. The bandwidth runs from 7.7 MHz (ss) to 13.7 MHz (ff), so ff has the least margin, 1.3 MHz under the 15 MHz limit, and the phase margin stays above 61 degrees. Neither moves much with N, because the band plan holds Kv/N within 82 to 121 MHz/V at both window ends. The map's only fixed point is (0, 0) at every N and window end, and its overload margin shows that the slowest band in use stays far from a stopped oscillator. Gardner's model agrees with the map within 20 % for small steps, the UP steps setting the figure. A 2 ns pulse clips at every corner, while the pulses of a locked loop (under 100 ps) stay well inside the longest unclipped width (347 ps at ff, where the pump is strongest).

The droop comes from an operating point with a shunt on every node, which the bench prints as `hold_shunt_ohm`. At ff the held node converges only with 1e11 ohm, and the other nodes' shunts then move the leakage by an amount of the order of the result, so the ff droop is an estimate to within a few tenths of a pA (a few tenths of a mV/ms on C1). The comparator offset is found to the resolution of the ramp, 0.8 mV a reference cycle, which the averaging of the two trips halves.

The bench takes 10 to 14 CPU minutes a corner, two to three times the aim of 5. The ring's band sweep (32 segments on transistors) takes almost 4 minutes of it and the slope sweep 2. At ff the comparator ramp stopped on a clock edge with a 5 ps step and ran again with 2 ps, which took another 2.5 minutes.

At fixed control voltage and band the oscillator frequency falls by 800 to 1660 ppm for each degree of rise, so a 20 C drift in standby moves it by 1.6 to 3.3 %, a fifth to two fifths of a band's span over the window. The relock case must move the control voltage, or the band, by that much.

## Agreement with the transistors

| Case | `agreement_pct` | Model from the preset | Run |
|---|---|---|---|
| settling run from the preset, 100 ps step | 5.23 % | 5.04 % | loop bench, tt (`doc/runs/loop-agreement-tt.txt`) |
| the same after the divider, pump enable and preset repairs | 6.14 % | 6.18 % | loop bench in the CI run of c9df6bd (`doc/runs/ci.txt`) |
| settling run from 5 mV above the preset | 7.24 % | 37.38 % | `make loop-preset-offset`, tt (`doc/runs/loop-preset-offset-tt.txt`) |

The settling run is the loop bench's, with the detector, pump, filter and bias on transistors and the oscillator and dividers behavioural, fitted to the transistor ring at the preset band. A preset 5 mV off moves `agreement_pct` by 2.0 points, while the same model started at the preset voltage misses by 37 %, so the start from the first feedback period is what keeps the comparison on the loop. The model settles with a deeper undershoot than the run (about 16 ps against 11 ps at its lowest), which sets most of the 5 %.

At ss and ff the loop bench runs in the band that the logic's band search picks from transistor runs at the preset voltage (band 15 at ss, band 7 at ff), and the model agrees with the settling run within 4.48 % and 7.19 % (`signoff sim signoff/lugsail.toml loop`, 2026-12-21, `doc/runs/loop-ss.txt`, `doc/runs/loop-ff.txt`, schematic against model).

## Relock and jitter

The model bench runs the relock case of the logic around the SystemVerilog model with its own parameter file (`lugsail.logicsim.relock`, described in the logic reference, Logic) and, at tt, the jitter estimate (`lugsail.jitter.estimate`, described in Jitter budget). In the CI run of c9df6bd (`doc/runs/ci.txt`) relock took 0.856 us at ss and 0.712 us at ff with the band held. At tt the drift moved the settled control voltage past the window end and the window check stepped band 10 to 11, so the lock flag rose after 1.20 us with the band changed. The bench then prints `relock_stepped_us` and no `relock_us`, because the row holds the band. The jitter estimate at tt was 2.234 ps.

## Not done

The 1 ns step against the transistors at ss (Design review, finding DR-11) is not built.
