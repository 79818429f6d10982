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

Figures of the last whole `.ci/run` on a clean clone (commit c9df6bd, 2026-12-21, 1784 s of wall time, SIGNOFF OPEN, recorded in `doc/runs/ci.txt`). Every figure comes from the schematic (transistors in ngspice) or from the model with parameters that the same bench measured on the schematic blocks at that corner. Nothing is extracted. The rows not met, and the parts not built, are in `signoff/pending`, which CI prints.

| Row | tt | ss | ff | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| range_low (`ring.fmin_ghz`) | 2.448 | 1.965 | 2.853 | 3.0 GHz at most | ring | schematic |
| range_high (`ring.fmax_ghz`) | 5.497 | 4.136 | 7.070 | 4.0 GHz at least | ring | schematic |
| band_overlap (`ring.overlap_pct`) | 24.05 | 23.15 | 19.73 | 10 % at least | ring | schematic |
| kv_n_window (`ring.kv_n_mhz_per_v`, bands in use) | 91.0 to 102.1 | 82.2 to 91.9 | 103.4 to 120.8 | 65 to 130 MHz/V | ring | schematic |
| bias_start (`bias.start_ns`) | 3.232 | 8.394 | 1.208 | 20 ns at most | bias | schematic |
| div678_starts (`div678.wrong_starts`) | 0 | 0 | 0 | 0 | div678 | schematic |
| pump_matching (`pump.mismatch_pct`) | 1.483 | 0.467 | 4.156 | 5 % at most | pump | schematic |
| pump_enable (`pump.enable_ns`) | 0.5 | 0.5 | 0.5 | 4 ns at most | pump | schematic |
| preset_settling (`pump.preset_ns`) | 294.9 | 516.7 | 150.8 | 1000 ns at most | pump | schematic |
| bandwidth (`model.bw_mhz`, least margin over N = 12, 14, 16 and both window ends) | 10.52 | 7.71 | 13.74 | 5 to 15 MHz | model | model |
| phase_margin (`model.pm_deg`, least) | 63.85 | 64.81 | 61.28 | 50 deg at least | model | model |
| jitter (`model.jitter_ps`) | 2.234 | | | 4.0 ps at most | model | estimate from .noise and impulse sensitivity, assumed reference, budgeted dividers |
| relock (`model.relock_us`) | none, see below | 0.856 | 0.712 | 1 us at most | model | model, around the real logic in Icarus |
| lock_typical and lock (`loop.locked`) | 1 | 1 | 1 | 1 | loop | schematic, split runs |
| static_phase_error (`loop.spe_ps`) | 2.032 | 0.158 | 2.529 | 15 ps at most | loop | schematic, settling run |
| power (`loop.power_mw`) | 0.951 | 0.807 | 1.170 | 20 mW at most | loop | schematic, short run (logic not included) |
| model_agreement (`loop.agreement_pct`) | 6.14 | 4.48 | 7.19 | 20 % at most | loop | schematic against model |
| logic_bench, logic_cases, logic_reset | 0 failures, 36 cases, 0 unknown outputs | | | 0, 7 at least, 0 | logic | model and logic |

At tt the relock case needs a band step. The oscillator there falls 1304 ppm per C, so 20 C of drift moves the settled control voltage of band 10 past the window's upper end, and the lock flag rises 1.20 us after standby with the band stepped to 11 (`relock_stepped_us`). The row holds the band, so the bench prints no `relock_us` at tt, and the row is listed as missed (`doc/failures/relock-band-step.md`). The loop figures at ss and ff come from `signoff sim` runs of the loop bench on 2026-12-21 (`doc/runs/loop-ss.txt`, `doc/runs/loop-ff.txt`, and `doc/runs/loop-tt.txt` at tt), after the bench was changed to pick its band at each corner by the logic's band search. That change has not been through a CI run, and at tt the CI figures above are from band 11. The phases, duty and flow benches and the spur are not built yet.

In the loop bench at tt the settling run locked with equal counts and a 2.03 ps mean offset. The short transistor run counted 16 in every period, brought the offset from 43.4 to 14.6 ps against 71.4 ps in the pump-off free run beside it, moved the filter capacitor 1.24 mV against the 1.42 mV that the pump's charge should give, and kept the bias line between 0.317 and 0.348 V. The model started at the ring's first-period frequency agrees with the settling run within 6.14 % of the 100 ps step. With the band search the bench runs band 15 at ss and band 7 at ff. At ss the short run took the offset from 42.0 to 7.06 ps against 52.1 ps in its free run, and at ff from 45.3 to 1.89 ps against 46.9 ps. At tt the search picks band 10, where the bench gave `locked` = 1, a static phase error of 1.146 ps, 0.954 mW and an agreement of 4.53 %, with the short run taking the offset from 43.40 to 2.95 ps against 44.45 ps in its free run (`doc/runs/loop-tt.txt`; a first run there failed on the end-time check, `doc/failures/loop-stop-digits.md`).

The CPU minutes of the CI run were loop 32.4 (tt, band 11), model 15.6 (tt, with the jitter estimate), 10.8 (ss) and 14.6 (ff), div678 11.6 to 15.4, ring 5.6 to 5.8, pump 3.1 to 3.2, logic 2.7 and bias 1.7 to 1.9 a corner. The loop bench at tt sets the wall time. With the band search the loop bench took 29.04 CPU minutes at tt, 36.28 at ss and 36.11 at ff, where the settling run needs the 2 ps step.

### Recorded runs outside CI

| Run | Figures | Record | Source |
|---|---|---|---|
| `make loop-pump-off CORNER=tt` | locked = 0; short run ends at 71.4 ps, the same as its free run, filter moved 0.002 mV, bias line at 0.34 V | `doc/runs/loop-pump-off-tt.txt` | schematic |
| `make loop-preset-offset CORNER=tt` | agreement 7.24 % with a 5 mV preset error against 5.23 %, and 37.4 % with the model started at the preset | `doc/runs/loop-preset-offset-tt.txt` | schematic against model |
| `make bias-no-start CORNER=tt` | bias_start missed at 26.0 ns without the start-up pull-down | `doc/runs/bias-no-start-tt.txt` | schematic |
| `make div678-plain CORNER=tt` | 12 wrong starts without the self-correction, the 12 that the state table predicts | `doc/runs/div678-plain-tt.txt` | schematic |
| `make budget` | 2.30 ps, ring stages 2.10, ring tail 0.47, pump and bias 0.63, filter 0.50, dividers 0.17 (budgeted), reference 0.11 (assumed) | `doc/runs/budget-tt.txt`, `doc/budget.md`, `doc/plots/phase-noise.png` | estimate |
| `make slice CORNER=tt` | 0.436 CPU minutes per simulated ns of the whole transistor loop | `doc/runs/slice-tt.txt` | schematic |
| logic fault `tests/cases/lock-without-wide.patch` | caught by logic_bench in `signoff run` (faults passed) | CI | model and logic |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, Verilator 5, Icarus Verilog 13, the ASAP7 kit under `$PDK_ROOT` and Python 3.11 or newer. `signoff run signoff/lugsail.toml` runs every bench at the locked corners and judges each figure against the locked limits in `signoff/lugsail.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

## Commands

Run the closed loop on transistors (about three CPU hours a corner):

    make loop CORNER=tt

Run the tests:

    make test

Both create the local Python environment (`.venv`, from `requirements.txt`) on first use. Other targets:

| Target | Runs |
|---|---|
| `make loop-split CORNER=tt` | the loop bench as CI runs it: settling run and short transistor run |
| `make blocks BLOCK=ring CORNER=tt` | one bench at one corner (`ring`, `bias`, `div678`, `pump`, `model`, `loop`); `MISMATCH=1` asks for the mismatch case, which every bench refuses until it has one |
| `make bias-no-start CORNER=tt` | the bias bench on a copy with the start-up pull-down removed, which must miss `bias_start` (`doc/runs/`) |
| `make loop-pump-off CORNER=tt` | the loop bench with the pump disabled in the short run, which must print `locked = 0` (`doc/runs/`) |
| `make div678-plain CORNER=tt` | the div678 bench on a copy without the self-correction, which must miss `div678_starts` (`doc/runs/`) |
| `make slice CORNER=tt` | the CPU rate of the whole transistor loop over 20 ns |
| `make budget` | the jitter estimate at tt, N = 16, and its plot `doc/plots/phase-noise.png` (`doc/budget.md`) |
| `make budget-linearity` | the same estimate with kicks of half the charge |
| `make budget-symmetry` | the same estimate with the kicks into p3 |
| `make model` | the logic around the real-number model in Verilator and Icarus, with the reset test (`doc/logic.md`) |
| `make loop-preset-offset CORNER=tt` | the loop bench's settling run again from 5 mV above the preset, which must move `agreement_pct` by under 5 points (`doc/runs/`) |
| `make signoff` | the whole sign-off, as CI runs it |
| `make pending` | the open items |

## How the loop is verified

The whole transistor loop (1369 devices when the slice was run, before the bias's start-up path added five) runs at 0.436 CPU minutes per simulated nanosecond at tt (`make slice`), so a 100 ps step settling over 400 ns would take about 175 minutes a corner. The loop bench in CI therefore uses the two-run split. The settling run closes transistor detector, pump, filter and bias around a behavioural oscillator and divider (`benches/standin/vcodiv.sp`), whose tuning curve is fitted to a transistor run of the whole core at the same corner, in the band that the logic's band search picks there. The short run puts the whole loop on transistors for ten reference cycles, started near lock with the reference leading by 50 ps, and checks that every reference period holds 16 oscillator periods and that the control voltage moves to cancel the offset. `locked` is 1 only when the settling run locks (equal counts, a mean offset within 15 ps and a phase error moving less than 2 ps peak to peak over the last 16 cycles) and the short run counts right, shrinks the offset with a control voltage moving the right way, moves the filter capacitor by at least half the charge the nominal 50 uA pump should have delivered over its pulses, and keeps the bias line within 10 % of its operating point. `spe_ps` is printed only for a settled loop, and `power_mw` only from a short run whose count, correction, charge and bias are right. The whole-core runs start without an operating point, from initial conditions on the supply, the logic levels, the held ring and the operating point of bias, pump and filter. `make loop-pump-off` runs the same bench with the pump disabled in the short run, the case the decision must refuse. `make loop` runs the whole transistor loop from the 100 ps shift and records its figures in `doc/runs/`. Every run is capped by a count of accepted time points and fails when the cap is reached.

The bench picks its band at each corner as the logic will. Transistor runs of the whole core measure the ring with the preset switch holding ctrl at vmid, each frequency becomes the count of a 256-cycle reference window at N = 16 (256 at 4.0 GHz), and `rtl/band_search.sv` runs on those counts in Icarus (`tb/band_tb.sv`, `lugsail.logicsim.band_search`). A band is measured only when the search first asks for it, which is four to six bands, and the chosen band is printed as `preset_band`. The short run starts at the control voltage where the whole core runs at 4.0 GHz. A pump-off free run from the settled voltage of the settling run measures the ring on tap, and the start moves once by the frequency error over the fitted gain (`short_ring_ghz_at_lock`, `short_ctrl_start_v`, `short_ring_ghz_at_start`). The settling run uses a 5 ps step and is repeated whole at 2 ps when ngspice stops it for a time step too small, as the detector's reset edge does at ff (`settling_step_ps`).

The short run is also judged against a free run with the pump disabled, started from the same state under the same reference and run beside it as a second ngspice process, and `locked` needs the short run's last offset to be smaller than the free run's. A reference period that holds two feedback edges is an error, not an offset. With the pump disabled (`make loop-pump-off`) the short run is its own free run, and the bench gives `locked` = 0. Every bench prints `cpu_minutes`, the CPU time of the script and of its finished ngspice runs from the system's account.

The model bench measures the blocks at its corner (band table, gain at both window ends, pump currents and compliance, detector and divider delays, hold leakage, drift over 20 C, preset and bias times, duty and comparator offset), writes them to a parameter file, and runs the Python loop model (`lugsail/loopmodel.py`, `doc/model.md`) and the relock case of the real logic around the SystemVerilog real-number model (`doc/logic.md`). The loop bench compares the same Python model with its settling run.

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
