# lugsail-clock

lugsail-clock is an integer-N charge-pump PLL that multiplies a 250 MHz reference by 12, 14 or 16 to 3.0, 3.5 or 4.0 GHz and delivers eight phases 45 degrees apart, for the PHY of a stacked-memory interface. It is hand-written SPICE on the ASAP7 LVT FinFET models at 0.7 V, for -40 to 125 C, and nothing is drawn. The loop, the band plan and the standby that holds the filter capacitor are described in `doc/architecture.md`, and the review of the plan in `doc/design_review.rst`.

```
              +-----+  up/dn  +----+  ctrl  +--------------------+  p0..p7  +--------+
  ref ------->| pfd |-------->| cp |---+--->| ring, 16 bands     |--------->| outbuf |---> out0..out7
  250 MHz  +->|     |-- wide  +----+   |    | 4 stages, 8 phases |          | x 8    |     20 fF each
           |  +-----+           ^      |    +--------------------+          +--------+
           |                    |    +-----+           | tap                    |
           |              ibias |    | lpf | R, C1     v                        v
           |              +------+   | hold, preset  +------+   +--------+  +---------+
           |              | bias |   +-----+         | div2 |-->| div678 |  | dutydet |--> dec
           |              +------+                   +------+   +--------+  +---------+
           |                                                        | fb
           +--------------------------------------------------------+
```

## Results

Figures of the last `.ci/run` on a clean clone (commit 077ebd4, 2026-12-22, empty HOME, 3374 s, exit 0, `SIGNOFF OPEN`, recorded in `doc/runs/ci.txt`). Every figure comes from the schematic (transistors in ngspice) or from the model with parameters that its bench measured on the schematic at the same corner. Nothing is drawn or extracted.

| Row | tt | ss | ff | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| range_low (`ring.fmin_ghz`) | 2.421 | 1.944 | 2.818 | 3.0 GHz at most | ring | schematic |
| range_high (`ring.fmax_ghz`) | 5.552 | 4.171 | 7.150 | 4.0 GHz at least | ring | schematic |
| band_overlap (`ring.overlap_pct`) | 39.01 | 38.63 | 35.85 | 10 % at least | ring | schematic |
| kv_n_window (`ring.kv_n_mhz_per_v`, window ends of the bands in use) | 82.4 to 88.0 | 71.6 to 81.8 | 98.1 to 102.3 | 65 to 130 MHz/V | ring | schematic |
| phase_spacing (`phases.spacing_ps`) | | 4.545 (missed) | | 2.5 ps at most, ss only | phases | schematic, 20 mismatch seeds |
| bandwidth (`model.bw_mhz`, least margin over N and five gains in the window) | 7.642 | 5.876 | 14.199 | 5 to 15 MHz | model | model |
| phase_margin (`model.pm_deg`, least) | 60.03 | 61.71 | 56.53 | 50 deg at least | model | model |
| jitter (`model.jitter_ps`) | 2.444 | | | 4.0 ps at most, tt only | model | estimate from .noise and impulse sensitivity |
| relock (`model.relock_us`) | none (band stepped after 1.152 us) | 0.832 | 0.688 | 1 us at most | model | model around the real logic in Icarus |
| reference_spur (`pump.spur_dbc`, stretch) | -84.37 | -84.82 | -89.11 | -35 dBc at most | pump | schematic with the ring's gain |
| logic_bench, logic_cases, logic_reset | 0 failures, 40 cases, 0 unknown outputs | | | 0, 7 at least, 0 | logic | model and logic |
| duty_cycle (`duty.duty_pct`) | 50.86 | 51.064 | 50.66 | 48 to 52 % | duty | schematic, 20 mismatch seeds, trim codes from the logic's search |
| flow_setup, flow_hold, flow_routing | not built | | | | flow | |
| lock_typical and lock (`loop.locked`) | 1 | 1 | 1 | 1 | loop | schematic, settling and short runs |
| static_phase_error (`loop.spe_ps`) | 1.233 | 0.397 | 1.414 | 15 ps at most | loop | schematic, settling run |
| power (`loop.power_mw`, logic not included) | 0.799 | | | 20 mW at most, tt only | loop | schematic, short run |
| model_agreement (`loop.agreement_pct`) | 4.51 | 3.56 | 6.43 | 20 % at most | loop | schematic against model |

The project's own rows in the same run:

| Row | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| bias_start (`bias.start_ns`) | 3.230 | 8.394 | 1.208 | 20 ns at most | bias |
| div678_starts (`div678.wrong_starts`) | 0 | 0 | 0 | 0 | div678 |
| pump_matching (`pump.mismatch_pct`, 0.22 to 0.48 V) | 0.806 | 0.838 | 2.168 | 5 % at most | pump |
| pump_enable (`pump.enable_ns`) | 0.5 | 0.5 | 0.5 | 4 ns at most | pump |
| preset_settling (`pump.preset_ns`) | 293.5 | 513.9 | 150.0 | 1000 ns at most | pump |
| pfd_reset_min, pfd_reset_max (`pfd.reset_min_ps`, `pfd.reset_max_ps`) | 42.97, 42.99 | 56.80, 56.80 | 34.27, 34.29 | 30 to 60 ps | pfd |
| pfd_skew (`pfd.skew_ps`) | 0.287 | 0.315 | 0.264 | 2 ps at most | pfd |
| pfd_gain, pfd_gain_high (`pfd.gain_min`, `pfd.gain_max`) | 1.046, 1.112 | 1.058, 1.118 | 1.033, 1.099 | 0.8 to 1.2 | pfd |
| pfd_wide (`pfd.wide_wrong`) | 0 | 0 | 0 | 0 cycles | pfd |
| div2_fmax (`div2.fmax_ghz`, top of the sweep) | 14.0 | 14.0 | 14.0 | 4.4 GHz at least | div2 |
| div2_enable (`div2.enable_wrong`) | 0 | 0 | 0 | 0 checks | div2 |
| outbuf_step (`outbuf.step_pct`) | 0.420 | 0.588 | 0.324 | 0.6 % at most | outbuf |
| outbuf_top (`outbuf.top_pct`, code 0) | 56.74 | 57.13 | 54.25 | 52.6 % at least | outbuf |
| outbuf_bottom (`outbuf.bottom_pct`, code 31) | 44.65 | 42.62 | 45.93 | 47.4 % at most | outbuf |
| dutydet_ripple, _decisions, _window, _offset, _residual | 0.0191 mV, 0, 0, 0 mV, 0.125 mV | 0.0081 mV, 0, 0, 0 mV, 0.125 mV | 0.059 mV, 0, 0, 0 mV, 0.125 mV | 1 mV, 0, 0, 18 mV, 3.5 mV at most | dutydet |

The loop locks on transistors at every corner, and every block row is met at tt, ss and ff. The duty bench runs in CI and meets duty_cycle at every corner, with each output's code chosen by the logic's own search on transistor decisions under the 20 mismatch seeds. Two rows still miss and stand in `signoff/pending` with their causes: phase_spacing at ss, where the output buffers' input inverters add most of the spread under the 12 mV offsets (four attempts, `doc/attempts/phase_spacing.md`), and relock at tt, where the 20 C drift carries the settled control voltage 0.8 mV past the window end and the band steps (`doc/failures/relock-band-step.md`, three attempts in `doc/attempts/relock.md`). The flow rows belong to the flow, which is not built. With every wire load doubled the loop still locks at every corner and the model meets relock at tt as well (`doc/wireload.md`).

### Cost of CI

Every ngspice run of every bench takes one of the machine's core slots (`lugsail.spice.machine_slot`), so the benches together never run more ngspice processes than there are cores, and within that bound a bench keeps up to four runs side by side (duty and phases seeds, div678 starts, the model bench's band tables and its relock, drift and jitter runs, the loop bench's settling run beside its pump, detector and first free run, and its short run beside the pump-off twin). The longest benches come first in `signoff/lugsail.toml`.

Every deck without threshold offsets reads the netlist with the parallel transistors of each subcircuit merged into one device with their fins summed (`lugsail.netlist.merge_parallel`). BSIM-CMG scales every current, charge and noise source by the fin count, so the circuit is the same, and the whole core falls from 1492 to 789 devices. At tt every figure of the loop, model, ring, pump, bias, div2, dutydet and outbuf benches agreed with the CI run of 022ab6e within its last printed digit, and the loop bench went from 53.7 to 29.0 CPU minutes (`doc/runs/merged-netlist-tt.txt`). Decks with offsets keep every transistor, because each draws its own.

The run above took 3374 s of wall time on this machine (8 processors), against the 50 minutes that CI is held to, and 367.5 CPU minutes in its benches. The duty bench set the wall time: 34.2, 41.2 and 62.3 CPU minutes at tt, ss and ff, running from the start for 44 to 50 minutes among the other benches, its ff run ending 52 minutes after signoff began (`doc/runs/duty-cost.txt`). The loop bench took 28.2 to 32.5 CPU minutes a corner and 22 to 24 minutes of wall time, the model bench 12.1 to 17.0, the phases bench 21.8 (ss), div678 6.3 to 7.8 at a 5 ps step, pfd 2.6 to 2.8 at 2 ps once the nets that carried only drains were loaded (`doc/failures/div678-bench-step.md`, `doc/failures/pfd-bench-wide-load.md`), and every other bench under 7 a corner. Each bench's `minutes` is at least twice its wall time in that run (loop and duty 110, model 60, phases and div678 50, pump 35, the rest 30). No corner, seed or row of a CI bench was dropped. The restart bench (40 to 60 CPU minutes a corner) runs outside CI as `make restart`, with its results recorded. The next cut is the duty search at ff, where 79 of its 261 output runs go on at the same codes to settle a reading.

### Detector and div2 benches

The detector bench drives reference and feedback through 1 kohm with 20 ps edges at 250 MHz, with the pump and bias as the detector's load. It runs 25 reference cycles whose phase errors go from 0 to 300 ps of both signs. The reset delay is the overlap of UP and DN at zero error, the skew compares the reference edge to UP rise with the feedback edge to DN rise, and the gain is the net on time against the phase error, so a dead zone shows as a gain near 0. Wide is judged by the width of each cycle's pulse. The div2 bench drives div2 and div678 (divide by 8) from a tap buffer fed through 1 kohm, counts tap rises in every output interval over a sweep of 2.5 to 14 GHz, 16 cycles a step, and checks the enable at 4 GHz. The CPU minutes were 1.8 to 2.0 (pfd) and 1.4 to 1.5 (div2) a corner. A detector run that stops with a time step too small goes again at 1 ps, which would add about 5 minutes; none of the runs above needed it. The wide row was met after five of the eight stages of the detector's width delay were made 20 nm long (`doc/attempts/pfd_wide.md`). The pump bench was rerun at tt on the changed detector, and only its droop moved, by 0.6 %. The loop and model benches, which include the detector, were not rerun after the change.

### Power by block

The power bench (`make power`, `benches/power.py`) repeats the loop bench's short run at 4.0 GHz with every block of `pll_core` on its own supply net, each fed from vdd through its own 0 V source. It picks the band, the start voltage and the initial conditions with the loop bench's own functions and averages each source's current over the same four reference periods as `power_mw` (`lugsail/power.py`). The filter has no supply pin, so its charge is counted in the pump's. The bench fails when the run stops short, when a current is missing from its output, when the blocks do not add up to the supply within 0.1 %, or when the ring on tap is more than 1 % from 4.0 GHz. At tt (commit 19345ee, 2026-12-22, schematic, 8.34 CPU minutes, `doc/runs/power-tt.txt`, table `doc/runs/power-tt.csv`):

| Block | Power (uW) |
|---|---|
| bias | 58.13 |
| pfd | 2.72 |
| cp (with lpf) | 38.44 |
| ring | 194.08 |
| div2 and div678 | 5.43 |
| eight output buffers into 20 fF | 496.30 |
| dutydet | 3.75 |
| the logic gates on wide and dec | 0.00 |
| total | 798.85 |

The ring ran at 4.0029 GHz over the window. The total agrees with the loop bench's 0.799 mW in the CI run of 077ebd4 within its last printed digit, and it still falls by 1.43 uW from the window's first period to its last while the duty detector's averaging capacitors charge. It has been run at tt only.

### Recorded runs outside CI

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
| `make blocks BLOCK=ring MISMATCH=1 CORNER=tt` | seed 1: fmin 2.434 GHz, fmax 5.482 GHz, overlap 22.74 %, Kv/N 87.8 to 109.5 MHz/V, restart 1, every ring row met | `doc/runs/ring-mismatch-tt.txt` | schematic |
| `make budget` | 2.30 ps, ring stages 2.10, ring tail 0.47, pump and bias 0.63, filter 0.50, dividers 0.17 (budgeted), reference 0.11 (assumed) | `doc/runs/budget-tt.txt`, `doc/budget.md`, `doc/plots/phase-noise.png` | estimate |
| `make slice CORNER=tt` | 0.436 CPU minutes per simulated ns of the whole transistor loop | `doc/runs/slice-tt.txt` | schematic |
| `signoff sim signoff/lugsail.toml pump` at tt, ss, ff | spur_dbc -83.81, -84.26, -87.89 dBc (stretch row -35), Kvco 1.812, 1.554, 2.013 GHz/V at 4.0 GHz; mismatch_pct 0.802, 0.310, 2.117 % with the 8 pF dummy capacitor; droop at the bias's window ends 0.220 and -0.746, 0.360 and -1.727, 0.055 and -1.847 V/s; 5.40, 3.21, 3.08 CPU minutes | `doc/runs/pump.txt` | schematic |
| `make blocks BLOCK=pump MISMATCH=1 CORNER=ff` (also tt, ss) | mismatch_pct worst of 20 seeds at 0.25, 0.35 and 0.45 V with the 8 pF dummy capacitor: 3.345 % at tt, 5.288 % at ss (missed, seed 12), 4.249 % at ff (6.944 % with the former 4 pF) | `doc/runs/pump-mismatch-ff.txt` (tt, ss) | schematic, 12 mV sigma |
| `make hold-compare CORNER=tt` (also ss, ff, and the crossings ss_cold and ff_hot_low from `benches/holdcrossings.toml`) | the standby transient without shunts against the shunted operating points that gave the old droop figures | `doc/runs/hold-standby-tt.txt` (ss, ff, ss_cold, ff_hot_low) | schematic |
| `make loop CORNER=tt` (commit a04d6f6, band 10 from the band search) | the whole transistor loop from the 100 ps shift: locked = 1, spe_ps 4.703, power 0.797 mW, 203124 time points, 83.45 CPU minutes on the merged netlist; no agreement_pct is printed in this mode, so make exits 2 | `doc/runs/loop-whole-tt.txt` | schematic |
| `make crossings` (ring, bias, div678, pump, pfd, div2, outbuf, dutydet) | every row met at the four crossings except kv_n_window at ss_fast_rc (56.66 MHz/V) and outbuf_step at ss_cold and ss_fast_rc; the detector with its own window comparators meets every detector row at all four (commit 97a7884); the pump bench meets every pump row at ff_hot_low and ss_fast_rc, and at ss_cold and ff_slow_rc printed its matching, enable and preset figures (all within their rows) before its 30-minute time-out stopped the spur's band search on a loaded machine | `doc/crossings.md`, `doc/runs/crossings/` | schematic |
| `make wireload` (every bench in CI) | the highest band reaches 4.0766 GHz at ss with cwire doubled; the loop locks at tt, ss and ff (spe up to 3.287 ps, agreement up to 6.77 %), the model meets bandwidth, phase margin, jitter and relock at every corner (relock 0.704 to 0.848 us), duty_cycle is met at tt (50.923 %) and ff (50.732 %); pfd_reset_max (68.91 ps at ss), pfd_wide (ss), outbuf_step (0.672 % at ss) and phase_spacing (4.801 ps) miss, and the duty bench stops at ss, where one seed's ring runs under its range in the bench's band | `doc/wireload.md`, `doc/runs/wireload/` | schematic |
| `make restart` at tt, ss and ff | restart_failures 0 of 40 at each (worst start 0.244, 0.239 and 0.256 ns; at ff 15 runs went again at a 1 ps step); not run at the crossings, for which the bench has no band chosen | `doc/runs/restart.txt`, `doc/runs/restart-ff.txt` | schematic, 20 mismatch seeds |
| `make duty CORNER=tt` (the whole staircase) | seeds 1 to 17 of 20: trimmed duty 49.291 to 51.060 %; ss and ff not run | `doc/runs/duty-staircase-tt.txt` | schematic, 20 mismatch seeds |
| logic fault `tests/cases/lock-without-wide.patch` | caught by logic_bench in `signoff run` (faults passed) | CI | model and logic |
| `signoff sim signoff/lugsail.toml model` on a copy with `tests/cases/lpf-rzero-half.patch` (tt, ss, ff) | phase_margin missed at 37.55, 39.79, 33.79 deg (bandwidth 4.286 MHz at ss); 8.36, 6.38, 8.99 CPU minutes | `doc/runs/fault-lpf-rzero-half.txt` | model |
| `signoff sim signoff/lugsail.toml pump` on a copy with `tests/cases/cp-dn-switch-two-fins.patch` (tt, ss, ff) | pump_matching missed at 21.569, 29.580, 17.472 %; 3.17, 3.35, 3.38 CPU minutes; the switch at 4 fins gave 4.718 % at tt and would not be caught | `doc/runs/fault-cp-dn-switch-two-fins.txt` | schematic |
| `signoff sim signoff/lugsail.toml pfd` on a copy with `tests/cases/pfd-ref-long-wire.patch` (tt, ss, ff) | pfd_skew missed at 11.920, 16.294, 8.661 ps; 1.83, 1.81, 1.79 CPU minutes | `doc/runs/fault-pfd-ref-long-wire.txt` | schematic |

### Duty trim and its blocks

The duty bench treats each of the 20 fixed mismatch seeds (12 mV sigma) as one chip and picks its codes by the logic's own search (`rtl/duty_trim.sv`, `rtl/duty_compare.sv` in Icarus) on decisions of the detector alone on transistors, held at an output's mean voltage from its settled operating point, in both chop states. The outputs come from transistor runs of the ring at about 4.1 GHz, its divide-by-2 and the eight buffers into 20 fF, loaded by the detector's input sections (its other transistors are drawn but left out, because the outputs see nothing of them while the detector is not clocked). CI runs the bench on only the codes that the search asks for, in its order. Each round puts every output at the code its own search asks next, and a round with a code not yet measured gets one short run that goes on from the state the run before left. Each output is read where two windows of one period, a quarter period apart and timed by that run's own ring period, agree within a tenth of its code step on both edges, and an output not settled by the end of its run goes on at the same codes. The duty printed is the reading at each output's chosen code. That is 9 to 21 runs of about 0.6 ns and 80 decisions a seed. `make duty` runs the whole staircase instead: every buffer through all 32 codes in one run a seed, the detector's decisions bisected over the 32 levels, and the duty at the chosen codes read from the staircase.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| duty_pct (farthest from 50 %, row duty_cycle, 48 to 52 %) | 50.862 (seed 9, output 3) | 51.143 (seed 12, output 0) | 50.660 (seed 9, output 3) | `signoff sim signoff/lugsail.toml duty`, commits d338ab8, f151087 and 3aef4f7, `doc/runs/duty-tt.txt` (ss, ff) |
| duty_pct_low, duty_pct_high | 49.838, 50.862 | 50.080, 51.143 | 49.856, 50.660 | same |
| untrimmed (code 16) | 49.841 to 52.118 | | | same |
| CPU minutes, wall minutes (3 runs side by side) | 33.11, 13 | 40.79, 16 | 78.03, 30 | same |

An output that has not settled goes on at its codes at 2 ps, because at ff the mean of one period scatters by up to 0.35 mV at the 3 ps step of the first runs and by about 0.1 mV at 2 ps (`doc/failures/duty-search-settling-ff.md`). The tt and ss runs above predate that change, which touches only such extra runs; CI runs the bench as it is now. The staircase at tt (former output buffer) was stopped after seeds 1 to 17 (`doc/runs/duty-staircase-tt.txt`). The output buffer's trim moves the falling edge only, and every buffer row is met at tt, ss and ff and in the mismatch case at tt (step 0.516 %); at the slow-cold crossing and with doubled wire loads at ss the step is 0.636 and 0.672 % (`doc/attempts/outbuf_step.md`). The detector's chopped residual and window decisions miss under mismatch (`doc/failures/dutydet-residual-mismatch.md`). The trimmed duty sits about 0.4 % above the detector's own zero at tt, because the detector trims the mean voltage and the buffer's rising and falling edges differ.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, Verilator 5, Icarus Verilog 13, the ASAP7 kit under `$PDK_ROOT` and Python 3.11 or newer. `signoff run signoff/lugsail.toml` runs every bench at the locked corners and judges each figure against the locked limits in `signoff/lugsail.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

## Commands

Run the whole closed loop on transistors from the 100 ps shift (83 CPU minutes at tt, `doc/runs/loop-whole-tt.txt`):

    make loop CORNER=tt

Run the tests (about 1 minute):

    make test

Both create the local Python environment (`.venv`, from `requirements.txt`) on first use. The targets that the specification names, with their cost on this machine (8 processors):

| Target | Runs | Time here |
|---|---|---|
| `make loop CORNER=tt` | the whole transistor loop at N = 16 from the 100 ps shift in the band of the band search, recorded in `doc/runs/loop-whole-CORNER.txt` | 83 CPU minutes at tt, one ngspice run |
| `make blocks BLOCK=ring CORNER=tt` | one bench of CI at one corner (`ring`, `bias`, `pfd`, `div2`, `div678`, `pump`, `outbuf`, `dutydet`, `phases`, `duty`, `model`, `loop`, `logic`, `flow`); `MISMATCH=1` adds the bench's mismatch case (20 fixed seeds, 12 mV sigma threshold offsets, seed 1 for the ring), which the `model` and `loop` benches refuse and the `phases` and `duty` benches always run | 0.1 (outbuf) to 62 (duty at ff) CPU minutes a corner, as in the CI table above |
| `make model` | the logic around the real-number model in Verilator and Icarus, with the reset test (`doc/logic.md`) | about 7 CPU minutes |
| `make budget` | the jitter estimate at tt, N = 16, and its plot `doc/plots/phase-noise.png` (`doc/budget.md`) | 5.8 CPU minutes |
| `make wireload` | every bench of CI again with cwire doubled to 0.3 fF, records in `doc/runs/wireload/` and the margin table `doc/wireload.md` against `doc/runs/ci-values.csv` | about 370 CPU minutes, bench after bench, each at its three corners side by side |
| `make flow` | the logic through the stock ASAP7 OpenROAD flow (`flow/run.sh`, `doc/flow.md`): synthesis at the slow corner, placement and routing on two threads in `build/flow/`, then the final timing at the slow and the fast corner one at a time with a 5 % derate and area and power at typical, judged by the flow rows and recorded in `doc/runs/flow.txt` | 6.4 minutes of wall time, 10.4 CPU minutes |
| `make datasheet` | `doc/datasheet.md` and its plots in `doc/plots/` from the committed records alone, with no simulation | a few seconds |

Other targets:

| Target | Runs |
|---|---|
| `make ci-record FROM=DIR` | copies the records of a finished `signoff run signoff/lugsail.toml` in the clone DIR into `doc/runs/`: `ci-values.csv`, `ci-figures.csv` (every figure each bench printed), `ci-run.txt` (commit, date, verdict) and the plot tables `ci-ring-bands.csv`, `ci-agreement.csv` and `ci-duty-codes.csv`, which `make datasheet` reads |
| `make loop-split CORNER=tt` | the loop bench as CI runs it: settling run and short transistor run |
| `make hold-compare CORNER=tt` | the standby droop from the shunted operating points that the benches used before, beside the standby transient that they use now (`doc/runs/`) |
| `make bias-no-start CORNER=tt` | the bias bench on a copy with the start-up pull-down removed, which must miss `bias_start` (`doc/runs/`) |
| `make loop-pump-off CORNER=tt` | the loop bench with the pump disabled in the short run, which must print `locked = 0` (`doc/runs/`) |
| `make div678-plain CORNER=tt` | the div678 bench on a copy without the self-correction, which must miss `div678_starts` (`doc/runs/`) |
| `make restart CORNER=tt` | the restart bench at one corner under its 20 mismatch seeds, outside CI (40 to 60 CPU minutes a corner, `doc/runs/restart-tt.txt`) |
| `make restart-crossing CORNER=ss_cold` | the restart bench at one crossing of `benches/crossings.toml` (`benches/restartcrossings.toml`); it refuses a crossing for which it has no band chosen, which is every crossing as yet (`doc/failures/restart-crossing-band.md`) |
| `make duty CORNER=tt` | the duty bench's whole staircase (every trim code) at one corner under its 20 mismatch seeds, outside CI (about 100 CPU minutes a corner, `doc/runs/duty-staircase-tt.txt`); CI runs the same bench on the codes that the search asks for |
| `make duty-search CORNER=tt` | the duty bench of CI at one corner, recorded in `doc/runs/duty-tt.txt` (33 to 59 CPU minutes a corner) |
| `make duty-trim` (`CYCLES=N` stops it after N reference cycles) | one whole transient trim at tt, seed 1, with the trim logic built by Verilator into ngspice's d_cosim; not run to its end (about 75 CPU hours at its 2 ps step); `CYCLES=28` ran 112 ns in 37.4 CPU minutes, before the first decision (`doc/runs/duty-trim-tt.txt`) |
| `make crossings` | each block's bench at the four crossings of `benches/crossings.toml`, records in `doc/runs/crossings/` and the table `doc/crossings.md` |
| `make restart-uncrossed CORNER=tt` | the restart bench at the first seed on a copy whose ring return is uncrossed, which must fail both starts (`doc/runs/`) |
| `make slice CORNER=tt` | the CPU rate of the whole transistor loop over 20 ns |
| `make power CORNER=tt` | power by block at 4.0 GHz in the loop bench's short run, recorded in `doc/runs/power-tt.txt` with the table `doc/runs/power-tt.csv` (about 8 CPU minutes) |
| `make budget-linearity` | the same estimate with kicks of half the charge |
| `make budget-symmetry` | the same estimate with the kicks into p3 |
| `make loop-preset-offset CORNER=tt` | the loop bench's settling run again from 5 mV above the preset, which must move `agreement_pct` by under 5 points (`doc/runs/`) |
| `make signoff` | the whole sign-off, as CI runs it |
| `make pending` | the open items |

## How the loop is verified

The whole transistor loop (1369 devices when the slice was run, before the bias's start-up path added five) runs at 0.436 CPU minutes per simulated nanosecond at tt (`make slice`), so a 100 ps step settling over 400 ns would take about 175 minutes a corner. The loop bench in CI therefore uses the two-run split. The settling run closes transistor detector, pump, filter and bias around a behavioural oscillator and divider (`benches/standin/vcodiv.sp`), whose tuning curve is fitted to a transistor run of the whole core at the same corner, in the band that the logic's band search picks there. The short run puts the whole loop on transistors for ten reference cycles, started near lock with the reference leading by 50 ps, and checks that every reference period holds 16 oscillator periods and that the control voltage moves to cancel the offset. `locked` is 1 only when the settling run locks (equal counts, a mean offset within 15 ps and a phase error moving less than 2 ps peak to peak over the last 16 cycles) and the short run counts right, shrinks the offset with a control voltage moving the right way, moves the filter capacitor by at least half the charge the nominal 50 uA pump should have delivered over its pulses, and keeps the bias line within 10 % of its operating point. `spe_ps` is printed only for a settled loop, and `power_mw` only from a short run whose count, correction, charge and bias are right. The whole-core runs start without an operating point, from initial conditions on the supply, the logic levels, the held ring and the operating point of bias, pump and filter. `make loop-pump-off` runs the same bench with the pump disabled in the short run, the case the decision must refuse. `make loop` runs the whole transistor loop from the 100 ps shift and records its figures in `doc/runs/`. Every run is capped by a count of accepted time points and fails when the cap is reached.

The bench picks its band at each corner as the logic will. Transistor runs of the whole core measure the ring with the preset switch holding ctrl at vmid, each frequency becomes the count of a 256-cycle reference window at N = 16 (256 at 4.0 GHz), and `rtl/band_search.sv` runs on those counts in Icarus (`tb/band_tb.sv`, `lugsail.logicsim.band_search`). A band is measured only when the search first asks for it, which is four to six bands, and the chosen band is printed as `preset_band`. The short run starts at the control voltage where the whole core runs at 4.0 GHz. A pump-off free run from the settled voltage of the settling run measures the ring on tap, and the start moves once by the frequency error over the fitted gain (`short_ring_ghz_at_lock`, `short_ctrl_start_v`, `short_ring_ghz_at_start`). The settling run uses a 5 ps step and is repeated whole at 2 ps when ngspice stops it for a time step too small, as the detector's reset edge does at ff (`settling_step_ps`).

The short run is also judged against a free run with the pump disabled, started from the same state under the same reference and run beside it as a second ngspice process, and `locked` needs the short run's last offset to be smaller than the free run's. A reference period that holds two feedback edges is an error, not an offset. With the pump disabled (`make loop-pump-off`) the short run is its own free run, and the bench gives `locked` = 0. Every bench prints `cpu_minutes`, the CPU time of the script and of its finished ngspice runs from the system's account.

The model bench measures the blocks at its corner (band table, gain at both window ends, pump currents and compliance, detector and divider delays, hold leakage, band tables at -40 C, 125 C and 20 C from the corner, preset and bias times, duty and comparator offset), writes them to a parameter file, and runs the Python loop model (`lugsail/loopmodel.py`, `doc/model.md`) and the relock and temperature-drift cases of the real logic around the SystemVerilog real-number model (`doc/logic.md`). The loop bench compares the same Python model with its settling run.
The pump bench measures the reference spur of the locked loop at 4.0 GHz. It runs the ring, loaded as in the ring bench, at 0.25, 0.35 and 0.45 V in the band that the search settles in for 4.0 GHz at that corner (10, 15 and 7 at tt, ss and ff, taken from the ring bench's band tables), and a quadratic through the three gives the control voltage for 4.0 GHz and the oscillator's gain there. Detector, pump, filter and bias then run from that control voltage with the reference and the feedback driven through 1 kOhm. A run with the edges together gives the net charge that a period leaves on the filter, and the feedback is moved until the charge is within 0.1 ps of pump current (the locked state, one more step on the measured slope at most). The control voltage of the locked run is fitted over two reference periods with an offset, a ramp and 32 harmonics, and `spur_dbc` = 20 log10(Kvco·A1/(2·fref)) is the first sideband of narrow-band FM from the amplitude A1 at 250 MHz (`spur2_dbc` and `spur3_dbc` from the next two harmonics). The standby droop of the pump and model benches comes from one standby transient without shunts (`blocks.hold_leakage`, `doc/failures/hold-droop-shunt.md`).


## Phase spacing

The phases bench (`benches/phases.py`, `lugsail/phases.py`) measures how evenly the eight phases are spaced under mismatch. It loads the ring as the ring bench does, with eight output buffers at trim code 16 into 20 fF and the tap driving div2. A tuning run without offsets probes bands 0, 5, 10 and 15 at 0.35 V, picks for each of 3.0, 3.5 and 4.0 GHz the band whose period interpolates nearest, and fits frequency against control voltage at 0.25, 0.35 and 0.45 V, stepping the band when the target falls outside the window. Each of the 20 fixed seeds then runs one transient per frequency on the netlist with a 12 mV sigma threshold offset on every transistor, from the held ring state with a 1 ps step, and is measured over three periods after 0.5 ns.

The spacing error of an interval is its length from one phase's crossing of half the supply to the next phase's crossing, averaged over the three periods, less an eighth of the period. It is taken for rising and for falling edges, both at the ring phases (p0 to p7) and at the buffer outputs (out0 to out7). A run fails when an edge is missing, extra or out of turn, when an interval still moves by more than 0.25 ps over the three periods, or when a seed runs more than 2 % off its frequency. The bench always runs mismatch, so `MISMATCH=1` changes nothing.

| Figure | Meaning |
|---|---|
| `spacing_ps` | worst spacing error over both node sets, both edges, all seeds and frequencies (row phase_spacing) |
| `ring_spacing_ps`, `out_spacing_ps` | the same at the ring phases and at the outputs |
| `spacing_3p0ghz_ps` and so on | worst at each frequency, with its seed in `seed_3p0ghz` |
| `worst_seed`, `worst_ghz` | seed and frequency of `spacing_ps` |
| `band_3p0ghz`, `ctrl_3p0ghz_v` and so on | operating point from the tuning run |
| `drift_ps`, `frequency_error_pct` | largest interval change over the measured periods, largest frequency error |

At ss the bench misses the row at the outputs (`signoff sim signoff/lugsail.toml phases --corner ss`, commit d22b596, 2026-12-21, schematic, 23.7 CPU minutes, `doc/runs/phases-ss.txt`).

| Figure at ss | 3.0 GHz | 3.5 GHz | 4.0 GHz | All |
|---|---|---|---|---|
| band, control voltage | 10, 0.3257 V | 13, 0.3236 V | 15, 0.3609 V | |
| worst spacing error (ps) | 4.830 (seed 2) | 4.322 (seed 2) | 4.129 (seed 1) | 4.830 (limit 2.5) |
| at the ring phases (ps) | | | | 2.262 |
| at the outputs (ps) | | | | 4.830 |

The ring phases meet the limit in every seed, and the output buffers add the rest. 18 of the 20 seeds exceed 2.5 ps at the outputs. At tt, where the row is not judged, the same bench gives 3.351 ps at the outputs (seed 11, 3.0 GHz) and 2.147 ps at the ring phases, in 24.6 CPU minutes (same commit and date, `doc/runs/phases-tt.txt`). Both runs take about three times the 8 CPU minutes planned for this bench, because each of the 60 transients needs 1.2 to 1.6 ns at a 1 ps step on about 1000 devices. The cause, a breakdown by device group from `signoff sim benches/phasegroups.toml phases --corner ss` (`doc/runs/phases-groups-ss.txt`), is in `doc/failures/phases-buffer-spread.md`, and the row stays in `signoff/pending`.

## Layout

| Path | Contents |
|---|---|
| `analog/` | one subcircuit a block, and `pll_core.sp`, the analog top that the benches include |
| `benches/` | command benches for `signoff`, the behavioural stand-in of oscillator and dividers, and the designers' block decks under `design/` |
| `lugsail/` | deck writing, the ngspice runner, the measurements, the block parameters, the loop model, the jitter estimate and the logic runner, with their tests in `tests/` |
| `rtl/` | the control logic, one module a file, top `lugsail_logic` |
| `model/` | the real-number model of the analog blocks in SystemVerilog |
| `tb/` | the self-checking logic bench, the reset test, the trim bench and the band-search bench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, failures met on the way, attempts at missed limits, recorded runs |
