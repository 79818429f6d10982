# Runs outside CI and the cost of CI

Each row names the run that made it and whether its figures come from the schematic, the model or an estimate. Nothing analog is extracted.

## Recorded runs outside CI

| Run | Figures | Record | Source |
|---|---|---|---|
| `make loop-pump-off CORNER=ss` (also tt) | locked = 0 in the band of the band search; the short run's offset grows from 41.03 to 54.82 ps, the same as its free run, and the filter moves 0.007 mV against 1.870 expected | `doc/runs/loop-pump-off-ss.txt` (tt, former band choice) | schematic |
| `make loop-preset-offset CORNER=tt` | agreement 7.24 % with a 5 mV preset error against 5.23 %, and 37.4 % with the model started at the preset | `doc/runs/loop-preset-offset-tt.txt` | schematic against model |
| `make bias-no-start CORNER=tt` | bias_start missed at 26.0 ns without the start-up pull-down | `doc/runs/bias-no-start-tt.txt` | schematic |
| `make blocks BLOCK=bias CORNER=tt MISMATCH=1` | start 4.325 ns at worst over 20 seeds (3.232 ns without offsets); bias current 8.13 to 16.67 uA against 13.21 uA | `doc/runs/bias.txt` | schematic, 12 mV sigma |
| `make blocks BLOCK=div678 CORNER=tt MISMATCH=1` | 0 wrong starts over 20 seeds at divide by 8, every start state covered | `doc/runs/div678.txt` | schematic, 12 mV sigma |
| `make blocks BLOCK=div2 CORNER=tt MISMATCH=1` | every seed divides up to 5.0 GHz, the top of its sweep, and passes the enable checks | `doc/runs/div2.txt` | schematic, 12 mV sigma |
| `make blocks BLOCK=pfd CORNER=tt MISMATCH=1` | reset delay 40.17 to 45.52 ps over 20 seeds (43.93 ps without offsets); skew up to 2.785 ps (seed 8) against 0.248 ps, judged by no row | `doc/runs/pfd.txt` | schematic, 12 mV sigma |
| `make div678-plain CORNER=tt` | 12 wrong starts without the self-correction, the 12 that the state table predicts | `doc/runs/div678-plain-tt.txt` | schematic |
| `signoff sim signoff/lugsail.toml div678` at tt, ss, ff (commit 8d50bdf) | restart_error, the first fb fall after `rstb` less the next reference falling edge, at N = 12, 14, 16: +263.0, +239.2, -277.3 ps at tt, +285.9, +262.1, -254.2 ps at ss, +248.0, +224.2, -292.5 ps at ff (row 400 ps either way); 6.05, 6.92, 7.96 CPU minutes | `doc/runs/div678-restart.txt`, `doc/failures/restart-phase.md` | schematic, release timed by the logic in Icarus |
| `make divider-release-rising CORNER=tt` | restart_error missed at 2524.9 ps (N = 14) with `rstb` released on the reference rising edge | `doc/runs/divider-release-rising-tt.txt` | schematic |
| `make wireload-div678` | restart_error 278.8, 309.3, -281.8 ps at tt, ss, ff with doubled wire loads, no wrong start | `doc/runs/wireload/div678.txt` | schematic |
| `signoff sim signoff/lugsail.toml model` at tt, ss, ff with the divider's restart | relock 0.928 us at ss and 0.784 us at ff, band stepped after 1.232 us at tt | `doc/runs/model-restart.txt` | model |
| `make blocks BLOCK=ring MISMATCH=1 CORNER=tt` | seed 1: fmin 2.434 GHz, fmax 5.482 GHz, overlap 22.74 %, Kv/N 87.8 to 109.5 MHz/V, restart 1, every ring row met | `doc/runs/ring-mismatch-tt.txt` | schematic |
| `make budget` | 2.30 ps, ring stages 2.10, ring tail 0.47, pump and bias 0.63, filter 0.50, dividers 0.17 (budgeted), reference 0.11 (assumed) | `doc/runs/budget-tt.txt`, `doc/budget.md`, `doc/plots/phase-noise.png` | estimate |
| `make slice CORNER=tt` | 0.436 CPU minutes per simulated ns of the whole transistor loop | `doc/runs/slice-tt.txt` | schematic |
| `signoff sim signoff/lugsail.toml pump` at tt, ss, ff | spur_dbc -83.81, -84.26, -87.89 dBc (stretch row -35), Kvco 1.812, 1.554, 2.013 GHz/V at 4.0 GHz; mismatch_pct 0.802, 0.310, 2.117 % with the 8 pF dummy capacitor; droop at the bias's window ends 0.220 and -0.746, 0.360 and -1.727, 0.055 and -1.847 V/s; 5.40, 3.21, 3.08 CPU minutes | `doc/runs/pump.txt` | schematic |
| `make blocks BLOCK=pump MISMATCH=1 CORNER=ff` (also tt, ss) | mismatch_pct worst of 20 seeds at 0.25, 0.35 and 0.45 V with the 8 pF dummy capacitor: 3.345 % at tt, 5.288 % at ss (missed, seed 12), 4.249 % at ff (6.944 % with the former 4 pF) | `doc/runs/pump-mismatch-ff.txt` (tt, ss) | schematic, 12 mV sigma |
| `make hold-compare CORNER=tt` (also ss, ff, and the crossings ss_cold and ff_hot_low from `benches/holdcrossings.toml`) | the standby transient without shunts against the shunted operating points that gave the old droop figures | `doc/runs/hold-standby-tt.txt` (ss, ff, ss_cold, ff_hot_low) | schematic |
| `make loop CORNER=tt` (commit a04d6f6, band 10 from the band search) | the whole transistor loop from the 100 ps shift: locked = 1, spe_ps 4.703, power 0.797 mW, 203124 time points, 83.45 CPU minutes on the merged netlist; no agreement_pct is printed in this mode, so make exits 2 | `doc/runs/loop-whole-tt.txt` | schematic |
| `make crossings` (ring, bias, div678, pump, pfd, div2, outbuf, dutydet) | every row met at the four crossings except kv_n_window at ss_fast_rc (56.66 MHz/V) and outbuf_step at ss_cold and ss_fast_rc; the detector with its own window comparators meets every detector row at all four (commit 97a7884); the pump bench meets every pump row at ff_hot_low and ss_fast_rc, and at ss_cold and ff_slow_rc printed its matching, enable and preset figures (all within their rows) before its 30-minute time-out stopped the spur's band search on a loaded machine | `doc/crossings.md`, `doc/runs/crossings/` | schematic |
| `make wireload` (every bench in CI) | the highest band reaches 4.0766 GHz at ss with cwire doubled; the loop locks at tt, ss and ff (spe up to 3.287 ps, agreement up to 6.77 %), the model meets bandwidth, phase margin, jitter and relock at every corner (relock 0.704 to 0.848 us), duty_cycle is met at tt (50.923 %) and ff (50.732 %); pfd_reset_max (68.91 ps at ss), pfd_wide (ss), outbuf_step (0.672 % at ss) and phase_spacing (4.801 ps) miss, and the duty bench stops at ss, where one seed's ring runs under its range in the bench's band | `doc/wireload.md`, `doc/runs/wireload/` | schematic |
| `make restart CORNER=tt` on the gated ring (commit f8d9830) | restart_failures 0 of 40, worst start 0.312 ns | `doc/runs/restart-tt.txt` | schematic, 20 mismatch seeds |
| `make standby-fight CORNER=tt` (commit a3c8348, current-fed ring) | standby_ring missed at 359.97 uA and standby_core at 508.23 uA with the former hold | `doc/runs/standby-fight-tt.txt` | schematic |
| `make ring-drift-fixed CORNER=tt` (commit a3c8348) | window_use missed at 94.9 % with a fixed header bias current, drift_ppm_per_c 1248 | `doc/runs/ring-drift-fixed-tt.txt` | schematic |
| `make ring-tail-half CORNER=tt` (commit a3c8348) | window_use missed at 80.73 % and kv_n_window at 55.99 MHz/V with half the tail device's resistance | `doc/runs/ring-tail-half-tt.txt` | schematic |
| `signoff sim benches/design/ring_standby_entry.toml entry` at tt, ss and ff | en dropped at six instants while the ring runs: every run ends in the held state | `doc/runs/ring-standby-entry.txt` | schematic |
| `make restart` at tt, ss and ff, ungated ring | restart_failures 0 of 40 at each (worst start 0.244, 0.239 and 0.256 ns; at ff 15 runs went again at a 1 ps step); not run at the crossings, for which the bench has no band chosen | `doc/runs/restart.txt`, `doc/runs/restart-ff.txt` | schematic, 20 mismatch seeds |
| `make duty CORNER=tt` (the whole staircase) | seeds 1 to 17 of 20: trimmed duty 49.291 to 51.060 %; ss and ff not run | `doc/runs/duty-staircase-tt.txt` | schematic, 20 mismatch seeds |
| logic fault `tests/cases/lock-without-wide.patch` | caught by logic_bench in `signoff run` (faults passed) | CI | model and logic |
| `signoff sim signoff/lugsail.toml model` on a copy with `tests/cases/lpf-rzero-half.patch` (tt, ss, ff) | phase_margin missed at 37.55, 39.79, 33.79 deg (bandwidth 4.286 MHz at ss); 8.36, 6.38, 8.99 CPU minutes | `doc/runs/fault-lpf-rzero-half.txt` | model |
| `signoff sim signoff/lugsail.toml pump` on a copy with `tests/cases/cp-dn-switch-two-fins.patch` (tt, ss, ff) | pump_matching missed at 21.569, 29.580, 17.472 %; 3.17, 3.35, 3.38 CPU minutes; the switch at 4 fins gave 4.718 % at tt and would not be caught | `doc/runs/fault-cp-dn-switch-two-fins.txt` | schematic |
| `signoff sim signoff/lugsail.toml pfd` on a copy with `tests/cases/pfd-ref-long-wire.patch` (tt, ss, ff) | pfd_skew missed at 11.920, 16.294, 8.661 ps; 1.83, 1.81, 1.79 CPU minutes | `doc/runs/fault-pfd-ref-long-wire.txt` | schematic |

## Cost of CI

Every ngspice run of every bench takes one of the machine's core slots (`lugsail.spice.machine_slot`), so the benches together never run more ngspice processes than there are cores, and within that bound a bench keeps up to four runs side by side (duty and phases seeds, div678 starts, the model bench's band tables and its relock, drift and jitter runs, and the loop bench's settling run beside its pump, detector and first free run). The longest benches come first in `signoff/lugsail.toml`.

Every deck without threshold offsets reads the netlist with the parallel transistors of each subcircuit merged into one device with their fins summed (`lugsail.netlist.merge_parallel`). BSIM-CMG scales every current, charge and noise source by the fin count, so the circuit is the same, and the whole core falls from 1492 to 789 devices. At tt every figure of the loop, model, ring, pump, bias, div2, dutydet and outbuf benches agreed with the CI run of 022ab6e within its last printed digit, and the loop bench went from 53.7 to 29.0 CPU minutes (`doc/runs/merged-netlist-tt.txt`). A deck with offsets (`lugsail.mismatch.offsets`) merges only runs of consecutive parallel transistors, and gives the merged device the fin-weighted mean of the run's own draws. ngspice evaluates the agauss terms of one expression from left to right, so the merged deck takes the same numbers from the seed as a deck of single devices (tests/test_mismatch.py), and the merged device is exact to first order in the offsets. The ring falls from 397 to 189 transistors and each output buffer from 69 to 16. Against the CI run of b3ee7e5, whose decks kept every transistor, the phases bench at ss gave spacing_ps 5.191 against 5.168 ps (worst seed 17 in both, ring phases 1.793 against 1.792 ps) in 4.87 CPU minutes against 16.16, and the duty bench at ff gave duty_pct 50.604 against 50.579 % (worst seed, output and code the same) in 26.63 CPU minutes against 54.33 (`doc/runs/mismatch-merged.txt`).

The run above took 2061 s of wall time on this machine (8 processors), within the 50 minutes that CI is held to and near the 30 it aims at, with no other work on the machine: 1446 s for the benches (182.4 CPU minutes) and 514 s for the four planted faults after them. The run of b3ee7e5 before it took 3697 s, 2929 s of it for benches of 363 CPU minutes. The benches took these CPU minutes and minutes of wall time at tt / ss / ff in the run of dcb19b7:

| Bench | CPU minutes | Wall minutes | `minutes` |
|---|---|---|---|
| loop | 12.4 / 11.8 / 14.6 | 15.2 / 14.0 / 16.4 | 60 |
| duty | 9.2 / 10.2 / 15.3 | 13.4 / 13.5 / 14.6 | 110 |
| flow | 12.0 | 9.2 | 40 |
| model | 9.4 / 6.9 / 10.2 | 4.6 / 3.9 / 5.0 | 40 |
| div678 | 5.3 / 5.4 / 6.0 | 4.2 / 4.1 / 3.7 | 30 |
| pump | 3.1 / 2.8 / 3.9 | 4.6 / 3.5 / 5.3 | 35 |
| dutydet | 3.7 / 3.3 / 5.6 | 2.2 / 1.9 / 3.2 | 25 |
| phases | 4.0 (ss) | 3.2 | 50 |
| logic | 4.1 | 3.2 | 30 |
| ring, pfd, bias, div2, standby, outbuf | under 2.6 each | under 3.4 each | 30 |

Wall time is taken from the first and last files of each bench's run folder, so it includes the time a run waited for a core slot. Every bench's `minutes` is at least twice its wall time here, and the loop's, the longest, 3.7 times. The costs fell from the run of b3ee7e5 by four changes, each shown on one corner to give the same figures or a stated small difference: the mismatch decks merge runs of parallel transistors on the same draws (above), the loop bench takes its pump-off comparison from the free run at the short run's start instead of a second ten-cycle run (`doc/runs/loop-cost.txt`), the detector bench runs the window check's quiet copy at a 100 ps step in a deck of its own (`doc/runs/dutydet-kick.txt`), and the model bench's comparator run steps 20 ps between its clock edges (`doc/runs/model-cost.txt`). No corner, seed or row of a CI bench was dropped. The restart bench (40 to 60 CPU minutes a corner) runs outside CI as `make restart`, with its results recorded.
