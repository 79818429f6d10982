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
| `restart_rise_N`, `restart_fall_N` | time from `rstb` to the divider's first fb rise and fall at standby exit, for N = 12, 14 and 16, with `ring_en` and `rstb` as the logic's wake times them (the div678 bench's restart runs) |
| `f_lo_b`, `f_mid_b`, `f_hi_b` | the ring with its buffers and divide-by-2 in each band at `vlo`, `vmid` and `vhi` (the ring bench's sweep, at a 2.5 ps step); the middle points run as a sweep of their own beside the ends |
| `t_cold`, `t_near`, `t_hot` | temperatures of the three further band tables: both ends of the range (-40 C and 125 C), and 20 C from the corner's temperature toward the other end (down from 125 C, up from 25 C and -40 C) |
| `f_lo_S_b`, `f_mid_S_b`, `f_hi_S_b` | the band sweeps of `f_lo_b`, `f_mid_b` and `f_hi_b` repeated at `t_S`, for S = `cold`, `near` and `hot`; a table at the corner's own temperature is the corner's sweep |
| `droop_lo`, `droop_hi` | slope of the held node in a 200 us standby transient without shunts, started at `vlo` and at `vhi` (see the note on the droop below) |
| `preset_time` | preset from a discharged filter until the control node stays within 1 mV of `vmid` |
| `bias_time` | bias start from its enable (the bias bench's enable case) |
| `duty_k`, `trim_step` | the eight outputs at trim code 16, and the mean change per code from 16 to 20 |
| `comparator_offset` | the duty comparator with the control node ramped from 10 mV below `vlo` to 10 mV above and back over 50 reference cycles, the mean of the two trips, so the lag of the averaging sections cancels |
| `keeper_lo`, `keeper_hi` | held voltage less ctrl while the keeper drives ctrl in standby, at `vlo` and `vhi` (the pump bench's held-point deck, whose larger magnitude it prints as `keeper_mv`) |
| `rw`, `cw` | the series resistance and capacitance that the detector's window inputs hang on ctrl, from the detector's input admittance at 100 MHz with ctrl at `vmid` (an AC run of the detector alone, idle) |

The model restarts the divider as the netlist does. While `rstb` is low, fb is low, because `rstb` clears every stage of div678. After the release the model counts oscillator periods from zero and gives the first fb rise and fall at `restart_rise_N` and `restart_fall_N`, taken as a number of periods at N times the reference (less `div_delay`, which every edge adds), so a ring away from its target frequency moves them as it would move the divider. The edges after the first fall come every N/2 periods.

Between and beyond the four tables the model's oscillator is linear in temperature, segment by segment, for each band and table point. In control voltage it is piecewise linear through `vlo`, `vmid` and `vhi`, and the two end segments continue beyond the window. The near table gives the relock case its 20 C drift, and the end tables the drift across the range (`lugsail.loopmodel.band_frequency`, and `band_frequency` of `model/loop_model.sv`). The SystemVerilog model advances the oscillator phase by the frequency at the mean control voltage of each step, which is exact while ctrl stays on one segment. The bench prints the largest departure of a middle point from the straight line between its window ends (`table_bend_pct`).

In standby the keeper drives ctrl to the held voltage less its offset, taken linearly between `keeper_lo` and `keeper_hi`. When the hold releases, ctrl starts from there against C1, so the offset is a step of ctrl that the loop corrects after standby (`keeper_at` and `released_step` of `model/loop_model.sv`). The keeper case of the logic bench (`lugsail.logicsim.keeper_step`) prints the offset in standby and the step at release, and `tests/test_logicsim.py` checks both against the parameter file, for either sign.

The detector's window inputs hang a series R-C (`rw`, `cw`) on ctrl at all times. The Python model carries it in the sampled loop gain, the clipping peak and the phase-step response, and the SystemVerilog model in its filter, which it solves exactly for a constant pump current with the two decaying modes of the differences ctrl - held and ctrl - window.

The oscillator gain for alpha, beta, bandwidth and margin is the local slope of the ring at both window ends (0.22 and 0.48 V) and at 0.29, 0.35 and 0.41 V, over 20 mV at a 1 ps step, in the band that each N settles in, divided by N. The slopes keep the finer step of the ring bench, because each is the difference of two frequencies 20 mV apart, and at 2 ps they moved by up to 0.7 %.

## Discrete-time map

With C2 left out, the loop is the discrete-time nonlinear map of the second-order charge-pump PLL (Charge-pump phase-locked loop, encyclopedia article in Hindi, section Discrete-time nonlinear model of the second-order CP-PLL, after Kuznetsov, Matveev, Yuldashev and Yuldashev, Nonlinear analysis of charge-pump phase-locked loop: the hold-in and pull-in ranges, 2021). The state after the k-th detector pulse is p, the signed pulse width over Tref (positive for UP, the reference leading), and u, the oscillator frequency over the reference frequency less one. Two numbers set the loop:

    alpha = Kvco·Ip·Tref·R        beta = Kvco·Ip·Tref²/(2·C1)

where Kvco is referred to the divider output (Hz/V of the feedback clock). After an idle interval at 1 + u, the next pulse starts on whichever edge comes first. A DN pulse ends on the reference edge and lasts exactly the time by which the oscillator edge led. An UP pulse ends on the oscillator edge, which its own proportional kick brings forward, so its width solves beta·p² + (1 + u + alpha)·p = (1 + u)·lag. The pulse then moves u by 2·beta·p. The map is piecewise linear at zero with a slope that differs with the sign of p by the factor 1 + alpha, which is 1.11 to 1.22 over the corners (1.26 at ff_slow_rc).

The only fixed point is (0, 0). The bench searches for fixed points from a 9 by 9 grid of starts over p in (-0.9, 0.9) and u in (-0.5, 0.5) at both window ends for every N, and fails when it finds another. The map is overloaded when the oscillator's frequency reaches zero within a cycle, that is for p > 0 and u < 2·beta·p - 1, or for p < 0 and u < alpha - 1. The bench prints the least distance (`map_overload_margin`) of the slowest frequency of each band in use from these bounds for any pulse shorter than a period.

## Gardner's linear model

Gardner's averaged model (Gardner, Charge-pump phase-lock loops, IEEE Transactions on Communications, 1980, as given in the encyclopedia article, section Continuous-time linear model of the second-order CP-PLL and Gardner's conjecture) gives the phase error after a step as theta_e/theta_ref = s/(s + Kvco·Ip·(R + 1/(C1·s))). The model compares it at the reference edges with the map's pulse widths after a step of 0.2 % of a period, of either sign, and prints the largest difference as a share of the step (`gardner_pct`). The map's UP pulses are shorter than Gardner's error by about the factor 1 + alpha, because the proportional kick acts within the pulse that causes it, so an UP step differs by 14 to 18 % at tt, ss and ff (20.4 % at ff_slow_rc) and a DN step by about 5 %. The check passes (`gardner_agrees = 1`) within 20 %, the share the specification allows between model and transistors, and fails at ff_slow_rc, which no row judges.

## Sampled loop with C2

Bandwidth and phase margin are those of the sampled loop. Each pulse is taken as a charge impulse Ip·e at a reference edge, and the feedback edge is sampled once a period, so the loop gain is the z-transform of the oscillator phase that an impulse leaves at later edges:

    L(z) = Kvco·Ip·Tref·[ Tref/(C1 + C2)·z⁻¹/(1 - z⁻¹)² + R·(C1/(C1 + C2))²·(z⁻¹/(1 - z⁻¹) - a·z⁻¹/(1 - a·z⁻¹)) ]

with a = exp(-Tref/(R·C1·C2/(C1 + C2))). With C2 = 0 this is alpha·z⁻¹/(1 - z⁻¹) + 2·beta·z⁻¹/(1 - z⁻¹)², the linear map for DN pulses. With the window load the control voltage after a unit charge is 1/Ct plus a weighted sum of two decaying exponentials (Ct = C1 + C2 + cw), and each mode k of rate s_k and weight w_k adds (w_k/s_k)·(a_k·z⁻¹/(1 - a_k·z⁻¹) - z⁻¹/(1 - z⁻¹)) with a_k = exp(s_k·Tref) in place of the single R term (`lugsail.loopmodel.modes`). The tests check that a load through 1 ohm adds its capacitance to C2 and that one through 1 Tohm is not seen. The phase margin is 180 degrees plus the angle of L at its first unity crossing, and the bandwidth is the highest frequency at which |L/(1 + L)| is still -3 dB. The tests check both against a case worked by hand with C2 = 0 (alpha 0.2, beta 0.004: crossing 8.274 MHz, margin 73.40 degrees, bandwidth 10.79 MHz).

The bench prints `bw_nN_lo_mhz`, `bw_nN_hi_mhz`, `pm_nN_lo_deg` and `pm_nN_hi_deg` at both window ends for N = 12, 14 and 16, then `bw_nN_mhz` and `pm_nN_deg` for each N, and `bw_mhz` and `pm_deg` for the rows: the bandwidth with the least margin to 5 and 15 MHz, and the least phase margin.

## Clipping

A pump pulse of width w from a settled filter at v takes the control node to

    v + Ip·( w/(C1 + C2) + R·(C1/(C1 + C2))²·(1 - exp(-w/tau)) ),   tau = R·C1·C2/(C1 + C2)

at its end, and with the window load the same sum of modes as in the loop gain, integrated over the pulse. The control node clips when a pulse from either window end, away from the middle, passes the pump's compliance range (`ctrl_min`, `ctrl_max`). The bench prints the longest pulse that stays inside from both ends (`unclipped_pulse_ps`) and whether a 2 ns pulse clips (`clip_2ns`), which it must. The series R-C map alone would put the whole Ip·R (about 0.43 V at tt, more than the 0.26 V of the window) on the node at once, and only C2 keeps the short pulses of a locked loop inside.

## Phase-step response

The loop bench compares its settling run with an event-driven model that carries C2, the measured source and sink currents, the detector's delay and reset overlap, and the gain of the fitted tuning curve at the preset voltage. Between events the filter and the oscillator phase follow the exact solution for a constant pump current (a matrix exponential). The detector raises UP a delay after each reference edge and DN a delay after each feedback edge, clears both a reset time after the later of the two, and a feedback edge falls where the divided phase passes a whole cycle. The model starts at the frequency the settling run shows over its first feedback period: its start voltage is solved so that its own first period equals the measured one, so a preset error reaches both alike (Design review, finding DR-12). `agreement_pct` is the largest difference of the two phase-error trajectories, over all reference edges of the run, as a share of the 100 ps step. `agreement_from_preset_pct` is the same with the model started at the preset voltage itself, the comparison that finding rejects. The trajectories are written to `agreement.csv` in the run folder.

`make loop-preset-offset CORNER=tt` runs the settling run again with the control node started 5 mV above the preset (`--preset-offset`, no short transistor run) and prints both figures for it and the shift of `agreement_pct` from the run without the offset. The target passes when the shift is under 5 points.

## Results

The figures below come from the model with parameters from the schematic blocks at each corner: band tables at three points a band, the keeper's offset, the window load, the ring gated in standby with its control device behind two mirrors, the divider's restart and the filter at 8.2 kOhm, 10 pF and 0.25 pF (`signoff sim signoff/lugsail.toml model --corner CORNER`, commit acb7606, 2026-12-23, records in `doc/runs/model-zero-tt.txt`, `model-zero-ss.txt` and `model-zero-ff.txt`).

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth, least margin over N and the five gain points (`bw_mhz`) | 8.838 MHz | 6.290 MHz | 13.331 MHz |
| phase margin, least (`pm_deg`) | 66.79 deg | 67.77 deg | 62.43 deg |
| bandwidth at N = 12, 14, 16 | 8.838, 8.979, 8.897 MHz | 6.717, 6.453, 6.290 MHz | 13.331, 13.088, 12.533 MHz |
| phase margin at N = 12, 14, 16 | 66.79, 66.94, 66.85 deg | 68.37, 68.02, 67.77 deg | 63.09, 62.43, 62.63 deg |
| Kv/N at N = 16: lower end, 0.35 V, upper end | 93.25, 108.19, 92.21 MHz/V | 71.38, 93.64, 76.80 MHz/V | 112.25, 114.21, 100.15 MHz/V |
| relock, N = 16 over the dies (`relock_nN_xS_us`) | band stepped at 0.96, 0.97 and 1.02 (up to 1.536 us), held 0.848 to 0.856 us | 0.976 us at every die | band stepped at 0.98 (1.328 us), held 0.784 us |
| relock at N = 12 and 14, scale 1 | 0.800, 0.776 us | 0.880, 0.872 us | 0.712, 0.712 us |
| relock row (`relock_us`) | not printed | 0.976 us (N = 16, scale 1.00) | not printed |
| longest relock after a band step of the running drift cases | 0.676 us | 0.816 us | 0.584 us |
| longest pulse that does not clip (`unclipped_pulse_ps`) | 186.0 ps | 119.8 ps | 130.1 ps |
| Gardner against the map (`gardner_pct`) | 15.68 % | 13.66 % | 18.34 % |
| jitter estimate (`jitter_ps`) | 2.233 ps | | |
| CPU time of the bench | 11.27 min | 8.64 min | 12.19 min |

Bandwidth and phase margin are met at every corner and at the four crossings. The relock row is met at ss, and at tt and ff it reports not measured, because the band steps after standby on some dies between the corner and tt (failure note "Band step after standby on dies between the corners"). At tt the bench took 11.27 CPU minutes and 5.5 minutes of wall time with two runs side by side and another model bench beside it, of which the eleven relock runs and the preset case took 1.43 CPU minutes, and 8.88 CPU minutes and 3.0 minutes of wall time with three runs side by side on a machine otherwise lightly loaded (commit a6dbc36, same figures). The bench is given 40 minutes in CI.

The crossings run the same bench (`make crossings-model`, records in `doc/runs/crossings/`, commits acb7606 and 87ccaaf):

| Figure | ss_cold | ff_hot_low | ff_slow_rc | ss_fast_rc |
|---|---|---|---|---|
| bandwidth (`bw_mhz`) | 7.383 MHz | 8.158 MHz | 14.309 MHz | 6.347 MHz |
| phase margin (`pm_deg`) | 69.08 deg | 57.49 deg | 69.65 deg | 51.78 deg |
| relock (`relock_us`, scale and N) | not printed: band stepped at 1.01 and 1.02 (up to 1.736 us) | 0.864 us (0.98, 16) | 0.848 us (1.00, 12) | not printed: band stepped at 1.00 (1.736 us) |
| `gardner_pct` | 14.19 % | 14.60 % | 20.41 % | 10.72 % |

The filter's zero sits low enough for the least gain with the passives 20 % low (ss_fast_rc, crossover 1.42 times the zero) and no lower, because the slowest closed-loop pole lies near 1/(R·C1) and sets the relock at ss, where both passives are 20 % high. The choice is in the phase_margin attempts. At ff_slow_rc alpha reaches 0.256, and Gardner's model differs from the map by 20.41 %, just over the 20 % of the check (`gardner_agrees = 0`), because the map's UP pulses are shorter by the factor 1 + alpha. No row judges it.

### Earlier runs

With the 6.8 kOhm zero resistor, 10 pF and 0.5 pF (commit 0fcfdbc, 2026-12-22, two ngspice runs side by side, last records in `doc/runs/model-tt.txt`, `model-ss.txt` and `model-ff.txt`) the bench gave the figures below, relock at N = 16 and scale 1 alone. At the crossings the same filter missed phase margin at ss_fast_rc (43.31 deg) and ff_hot_low (49.03 deg, `doc/runs/model-zero-before.txt`).

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth, least margin over N and the five gain points (`bw_mhz`) | 7.250 MHz | 5.406 MHz | 13.799 MHz |
| phase margin, least (`pm_deg`) | 57.99 deg | 59.46 deg | 53.64 deg |
| bandwidth at N = 12, 14, 16 | 7.354, 7.250, 7.326 MHz | 5.445, 5.406, 5.650 MHz | 13.799, 13.263, 13.080 MHz |
| phase margin at N = 12, 14, 16 | 58.22, 57.99, 58.16 deg | 59.56, 59.46, 60.08 deg | 54.28, 53.89, 53.64 deg |
| Kv/N at N = 16: lower end, 0.35 V, upper end | 83.82, 129.80, 86.21 MHz/V | 72.44, 106.51, 71.50 MHz/V | 92.29, 138.96, 95.67 MHz/V |
| keeper offset at vlo and vhi (`keeper_lo_mv`, `keeper_hi_mv`) | 1.741, 0.352 mV | 2.454, 0.809 mV | 1.569, 0.209 mV |
| window load (`window_load_kohm`, `window_load_ff`) | 19.78 kOhm, 25.60 fF | 23.79 kOhm, 30.59 fF | 15.77 kOhm, 20.63 fF |
| middle points off the straight line, largest (`table_bend_pct`) | 0.262 % | 0.333 % | 0.101 % |
| relock with the band held (`relock_us`) | 0.816 us (band 11) | 0.912 us | 0.784 us |
| longest relock after a band step of the running drift cases | 0.388 us | 0.500 us | 0.408 us |
| jitter estimate (`jitter_ps`) | 2.395 ps | | |
| CPU time of the bench | 12.17 min | 8.26 min | 10.14 min |

Every model row was met at tt, ss and ff. The relock at tt was met because the bench now takes band 11 for N = 16 on the gated ring's tables, where the 20 C drift goes toward the lower window end and stays inside. The same parameter file with 7.2 kOhm gives 0.824 us, so the resistor does not decide it (model in Icarus, `lugsail.logicsim.relock`). The bandwidth spans 2.55 to 1 over the corners, N and the gain points, and 6.8 kOhm leaves 8.1 % above the lower limit at ss and 8.0 % below the upper limit at ff. At the slow-cold crossing (ss models, 0.665 V, -40 C) the bench gives 6.090 MHz, 61.03 deg and a relock of 0.856 us with band 12 held (`signoff sim benches/crossings.toml model --corner ss_cold`, commit a5601ac, `doc/runs/crossings/model-ss_cold.txt`).

On the ring as it was before its standby gating, with the 7.2 kOhm resistor (commit 3da7067), the window load lowered the least phase margin by 0.33 deg at tt, 0.36 deg at ss and 0.27 deg at ff and raised the bandwidth by 0.1 to 0.3 %, against the same parameter files with `rw` and `cw` at zero. The middle points lie within 0.4 % of the straight line between the window ends, because the tuning curve is close to odd about the middle of the window (steepest there, flatter toward both ends), so the three-point tables move the relock and drift figures by no more than one step of the logic. The middle tables cost 0.8 to 1.3 CPU minutes a corner (0.23 to 0.43 each, the corner's middle table at ff again at 2 ps after it stopped at 2.5 ps), and the keeper and window-load runs under 0.03. The bench's wall time stayed under 10 minutes at every corner, against the 60 minutes it is given in CI.

The figures below come from the model (`lugsail/loopmodel.py` and the SystemVerilog model around the logic) with parameters from the schematic blocks at each corner, with two-point band tables and without the keeper's offset or the window load, in the model bench runs of 2026-12-21 with the control window at 0.22 to 0.48 V (0.208 to 0.455 V at ss and 0.231 to 0.504 V at ff, where the divider follows the supply), recorded in `doc/runs/model-tt.txt` (commit ec5a9ea), `model-ss.txt` (5833464) and `model-ff.txt` (e18f4ec). The model code and the blocks are the same in the three commits.

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth, least margin over N and window ends (`bw_mhz`) | 8.487 MHz | 6.735 MHz | 11.760 MHz |
| phase margin, least (`pm_deg`) | 63.12 deg | 64.32 deg | 60.80 deg |
| bandwidth at N = 12, 14, 16 | 8.694, 8.795, 8.487 MHz | 6.966, 6.889, 6.735 MHz | 11.715, 11.760, 11.680 MHz |
| phase margin at N = 12, 14, 16 | 63.29, 63.37, 63.12 deg | 64.48, 64.43, 64.32 deg | 60.83, 60.87, 60.80 deg |
| Kv/N at N = 16, both window ends | 82.33, 84.62 MHz/V | 79.89, 71.56 MHz/V | 98.11, 101.63 MHz/V |
| alpha and beta at N = 16, upper window end | 0.15024, 0.003535 | 0.11820, 0.001931 | 0.19401, 0.007133 |
| overload margin of the map (`map_overload_margin`) | 0.7699 | 0.8104 | 0.7488 |
| Gardner against the map, 0.2 % step (`gardner_pct`) | 13.49 % | 11.90 % | 16.35 % |
| longest unclipped pulse from a window end (`unclipped_pulse_ps`) | 321.7 ps | 224.9 ps | 159.5 ps |
| 2 ns pulse clips (`clip_2ns`) | 1 | 1 | 1 |
| pump compliance (`ctrl_min_v`, `ctrl_max_v`) | 0.1874, 0.6029 V | 0.1934, 0.5547 V | 0.2039, 0.6411 V |
| pump source and sink at vmid | 52.593, 51.840 uA | 40.566, 40.402 uA | 71.520, 68.839 uA |
| pump mismatch at the window ends (`pump_mismatch_lo_pct`, `_hi_pct`) | 0.47, 1.22 % | 0.02, 0.11 % | 0.71, 3.70 % |
| detector reset overlap | 43.81 ps | 58.04 ps | 34.68 ps |
| divider delay | 72.55 ps | 95.68 ps | 57.38 ps |
| hold droop at vlo and vhi | 0.2672, -1.0118 mV/ms | 0.2881, -4.7166 mV/ms | -0.4431, -3.6473 mV/ms |
| oscillator drift to the cold, near and hot tables | -1736.5, -1350.7, -1106.7 ppm/C | -1381.3, -832.1 ppm/C, hot is the corner | cold is the corner, -1684.8, -1210.8 ppm/C |
| relock with the band held (`relock_us`) | none, band 10 stepped to 11 after 1.208 us | 0.864 us | 0.712 us |
| relock with the preset to vmid on wake | none, stepped after 3.800 us | 3.384 us | 3.352 us |
| jitter estimate (`jitter_ps`) | 2.214 ps | | |
| CPU time of the bench | 26.69 min | 13.03 min | 19.48 min |

### Relock with the divider's restart

With the divider released on the reference falling edge and the model restarting from the cleared divider at the delays of the div678 bench's restart runs, the model bench gave these figures (`signoff sim --out build/model-CORNER signoff/lugsail.toml model --corner CORNER`, commit 8d50bdf at tt and ss and 9ec0534 at ff with the same code, 2026-12-22, `doc/runs/model-restart.txt`, model with parameters from the schematic). Bandwidth, phase margin and jitter are unchanged from the CI run of 6887188.

| Figure | tt | ss | ff |
|---|---|---|---|
| first fb fall after `rstb` at N = 12, 14, 16 (`restart_fall_N_ns`) | 4.2630, 4.2392, 3.7227 ns | 4.2859, 4.2621, 3.7458 ns | 4.2480, 4.2242, 3.7075 ns |
| relock with the band held (`relock_us`) | none, band 10 stepped to 11 after 1.232 us | 0.928 us | 0.784 us |
| relock with the preset to vmid on wake | none, stepped after 3.712 us | 3.440 us | 3.256 us |
| CPU time of the bench | 12.87 min | 10.17 min | 12.88 min |

In the CI run of 6887188, with the model restarting in phase, relock was 0.832 us at ss and 0.704 us at ff, and tt stepped after 1.152 us. The first fb fall now comes 254 to 292 ps early at N = 16 (div678 bench), an offset that the loop must pull in after the hold switch closes, and relock takes 80 to 96 ns longer than with the model restarting in phase. The restart runs add 1.9 CPU minutes a corner. Relock at tt still misses because the 20 C drift carries ctrl past the window end.

Bandwidth and phase margin are met at all three corners, with the bandwidth from 6.7 MHz (ss) to 11.8 MHz (ff) and the margin above 60 degrees. The wider window lowered the gain at the window ends, where the ring's tuning curve flattens, so the bandwidth fell by 1.0 to 2.0 MHz against the runs with the 0.25 to 0.45 V window. The map's only fixed point is (0, 0) at every N and window end. A 2 ns pulse clips at every corner, while the pulses of a locked loop (under 100 ps) stay inside the longest unclipped width (160 ps at ff, where the pump is strongest). The pump matching row is judged over 0.25 to 0.45 V by the pump bench, which has not been run with the wider window. The mismatch at the new window ends comes from the model bench's pump sweep.

The droop in the table above came from an operating point with a shunt on every node, and at ff, where only 1e11 ohm converged, the shunts on the other nodes moved it by more than its size. It now comes from a standby transient without a shunt, started from that operating point (`blocks.hold_leakage`), which the pump bench calls at the same window ends. `hold_shunt_ohm` is the shunt of the starting point only. With it the pump bench gave 0.220 and -0.746 mV/ms at tt, 0.360 and -1.727 mV/ms at ss, and 0.055 and -1.847 mV/ms at ff (schematic, pump bench, 2026-12-21, recorded in the pump runs). The model bench ran again with it at ff only, before the pump's dummy capacitor went from 4 to 8 pF (signoff sim of the model bench at ff, 2026-12-21, commit 246b9e5). It printed the pump bench's droop, 0.0550 and -1.8473 mV/ms with `hold_shunt_ohm` = 1e11, and relock stayed at 0.712 us. The table and the relock figures at tt and ss still carry the old droop, which at those corners agrees with the transient within 6 %. The comparator offset is found to the resolution of the ramp, 0.8 mV a reference cycle, which the averaging of the two trips halves.

Before it was made cheaper the bench took 40.2 CPU minutes at tt (model bench at tt, commit 45656bc, 2026-12-21, `doc/runs/model-cost.txt`). Half of that went to the four band tables at a 1 ps step (about 5 minutes each), an eighth to the slopes, 15 % to the jitter estimate and 7 % to the four drift cases and two relock cases in Icarus. The tables now run at 2.5 ps, which halves them and lowers the band ends by 0.002 to 0.15 %. A table that ngspice stops goes again at 2 ps and then 1 ps, and the corner's other tables start at the step that its own table took (see the failure note on the band table stopped at ff). The preset and bias enable runs end at 2 us and 30 ns, long after both settle, and every run stands side by side with the others. The slopes keep 1 ps. The bench then took 31.7 CPU minutes at tt and 18.1 at ss (commit 9e4607f) and 32.1 at ff (commit 0597fd8), against 39.8, 28.4 and 33.3 in the CI run of b0b68b1, with 17.8, 10.2 and 18.8 minutes of wall time at two runs side by side (model bench runs of 2026-12-21, recorded in `doc/runs/model-tt.txt`, `model-ss.txt` and `model-ff.txt`). At ff the corner's table ran at 2 ps, the near table only at 1 ps and the comparator at 2 ps, so little was saved there. The target of 5 CPU minutes a corner is still missed by four to six times, most of it in the slopes (5 minutes), the tables (7 to 11) and at tt the jitter estimate (6).

At tt 4.0 GHz lies within 1 mV of the window's middle in both band 10 (0.412 V) and band 11 (0.287 V), closer than the tables move between steps of 1 and 1.5 ps. The band that the bench takes for N = 16 therefore changes with the step of the tables alone. With the 2.5 ps tables it takes band 11, which raised the gains at N = 16 by 4 to 6 % and moved the least bandwidth from 7.502 to 7.643 MHz, the least phase margin from 59.77 to 60.03 degrees and the jitter estimate (which picks its band by the same rule) from 2.343 to 2.446 ps. At ss and ff no band changed, and the figures that moved are listed in the cost record.

At fixed control voltage and band the oscillator frequency falls by 830 to 1740 ppm for each degree of rise, faster at the cold end, so 20 C moves it by 1.7 to 3.4 % and the range from -40 C to 125 C by about 20 %, two and a half times a band's span over the window.

| Drift case | tt | ss | ff |
|---|---|---|---|
| band and ctrl after calibration at -40 C | 8, 0.388 V | 11, 0.375 V | 7, 0.325 V |
| band and ctrl after calibration at 125 C | 12, 0.429 V | 15, 0.361 V | 11, 0.311 V |
| running, -40 C to 125 C: lock flag fell at | 23.6 C, no band step | 24.5 C, no band step | 74.9 C, no band step |
| running, 125 C to -40 C: lock flag fell at | 3.8 C, no band step | 44.9 C, no band step | 38.9 C, no band step |
| standby, -40 C to 125 C: band steps, lock after leaving standby | 4 (8 to 12), 26.584 us | 4 (11 to 15), 26.936 us | 3 (7 to 10), 17.960 us |
| standby, 125 C to -40 C: band steps, lock after leaving standby | 3 (12 to 9), 18.120 us | 3 (15 to 12), 18.408 us | 4 (11 to 7), 18.448 us |

A running loop keeps lock at no corner in either direction, and after standby the band steps take 18 to 27 us against the 1 us of the relock row. The cause and the change to the logic that both need are in the failure note on lock lost across the temperature range.

## Agreement with the transistors

| Case | `agreement_pct` | Model from the preset | Run |
|---|---|---|---|
| settling run from the preset, 100 ps step | 5.23 % | 5.04 % | loop bench, tt (`doc/runs/loop-agreement-tt.txt`) |
| the same after the divider, pump enable and preset repairs | 6.14 % | 6.18 % | loop bench in the CI run of c9df6bd (`doc/runs/ci.txt`) |
| settling run from 5 mV above the preset | 7.24 % | 37.38 % | `make loop-preset-offset`, tt (`doc/runs/loop-preset-offset-tt.txt`) |

The settling run is the loop bench's, with the detector, pump, filter and bias on transistors and the oscillator and dividers behavioural, fitted to the transistor ring at the preset band. A preset 5 mV off moves `agreement_pct` by 2.0 points, while the same model started at the preset voltage misses by 37 %, so the start from the first feedback period is what keeps the comparison on the loop. The model settles with a deeper undershoot than the run (about 16 ps against 11 ps at its lowest), which sets most of the 5 %.

At ss and ff the loop bench runs in the band that the logic's band search picks from transistor runs at the preset voltage (band 15 at ss, band 7 at ff), and the model agrees with the settling run within 4.48 % and 7.19 % (`signoff sim signoff/lugsail.toml loop`, 2026-12-21, `doc/runs/loop-ss.txt`, `doc/runs/loop-ff.txt`, schematic against model).

## Relock and jitter

The model bench runs the relock case of the logic around the SystemVerilog model with its own parameter file (`lugsail.logicsim.relock`, described in the logic reference, Logic) and, at tt, the jitter estimate (`lugsail.jitter.estimate`, described in Jitter budget). The relock case locks, enters standby, drifts 20 C toward the nearer window end along the near table, or inward where that direction would leave the temperature range (failure note "Relock case drifting outside the temperature range"), and leaves standby with the band and trim codes held.

The relock row holds on every die, so the case runs on dies between the corner and tt as well as on the corner's own. A die is the model ring with its frequency multiplied by a scale in every band and at every temperature (`set_scale` of `model/loop_model.sv`, `+scale` of the logic bench). The crossings take the scales of their process.

| Corner | N = 16 | N = 12 and 14 |
|---|---|---|
| tt | scale 0.96 to 1.04 in 1 % steps | scale 1 |
| ss, and crossings on ss models | scale 1.00 to 1.04 in 1 % steps | scale 1 |
| ff, and crossings on ff models | scale 0.96 to 1.00 in 1 % steps | scale 1 |

Each run has its own folder, and the runs go side by side with the drift cases and the jitter estimate, each logic run holding one machine slot. The bench prints every run and then the row's figure:

| Figure | Meaning |
|---|---|
| `relock_nN_xS_us` | lock flag after leaving standby at ratio N and scale S (in percent), band held |
| `relock_nN_xS_stepped_us` | the same when the window check stepped the band before the lock flag rose |
| `relock_nN_xS_locked` | 0 when no lock came within 20000 cycles |
| `relock_band_steps`, `relock_unlocked` | runs that stepped the band, runs without lock |
| `relock_us` | the longest relock, printed only when every run held its band and locked |
| `relock_stepped_us`, `relock_band_from`, `relock_band_to` | the longest stepped run, printed when a run stepped the band |
| `relock_scale`, `relock_n` | the run of `relock_us`, else the longest stepped run, else the first without lock |
| `relock_vmid_us` | the case with the preset on wake, at N = 16 and scale 1 |

A band step in any run leaves `relock_us` out, so the row reports not measured and fails. This keeps a stepped relock, which the row does not allow, from passing on a time that happens to be short.

## Temperature drift

The drift cases (`lugsail.logicsim.drift`, described in the logic reference) calibrate and lock the loop at N = 16 at one end of the temperature range and carry it to the other in 200 us, both ways, once running and once in standby. The bench prints for each case (`cold_to_hot`, `hot_to_cold`, `standby_cold_to_hot`, `standby_hot_to_cold`):

| Figure | Meaning |
|---|---|
| `drift_lock_CASE` | 1 when the lock flag never fell during the ramp and the hold after it (running cases) |
| `drift_lost_CASE_c` | temperature at which the lock flag first fell |
| `drift_band_steps_CASE` | band steps made by the logic |
| `drift_relock_CASE_us` | the longest time from a band step, or from the fall of the flag, to lock again; in standby, from leaving standby to lock |
| `drift_end_lock_CASE` | lock flag at the end of the case |
| `drift_relock_us` | the longest relock after a band step of the running cases |
| `drift_standby_relock_us` | the longest time from leaving standby to lock of the standby cases with a band step |
| `drift_cold_ppm_per_c`, `drift_near_ppm_per_c`, `drift_hot_ppm_per_c` | the model's drift of the band used at N = 16 at vmid from the corner's temperature to each table's |

The logic repeats its window check every 256 cycles while running, so a running loop follows the drift by single band steps. Over the whole range it stepped 3 or 4 bands each way at every corner, and the longest relock after a step was 0.400 us at tt, 0.508 us at ss and 0.332 us at ff, within the relock row's 1 us, with the lock flag high and ctrl inside the window at the end of every case (the model bench's drift cases with the sequencer of commit 2c7788a on the bench's parameter files of commits 9e4607f and 0597fd8, `doc/runs/drift-running.txt`, model). Before that check the running loop lost lock at every corner, both ways (`doc/failures/temperature-drift.md`). With the same 165 C during standby the steps after leaving it take 5.8 to 8.3 us, because each band that cannot reach the target is left only after the close's wait of 512 cycles; the relock row's 20 C case needs no more than one step. On the ring whose control device reaches the tail through two mirrors (commit e92cf91, model bench at ss, `doc/runs/model-mirror.txt`) the standby case from cold to hot at ss ends in FAIL, because the window check after the step to band 15 ran while ctrl was still settling (failure note "Window check during the settling after a band step").

## Not done

The 1 ns step against the transistors at ss (Design review, finding DR-11) is not built.
