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

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| closed loop locks at N = 16, tt (`locked`) | 1 (0 with the pump disabled, `make loop-pump-off`) | 1 | loop bench, tt: the settling run locked within 15 ps, and the short transistor run counted 16, corrected the offset from 43.4 to 13.5 ps, and moved the filter capacitor by 1.25 mV against the 1.40 mV the pump's charge should give | schematic, with the behavioural oscillator and dividers in the settling run |
| static phase error, tt (`spe_ps`) | 0.999 ps | 15 ps | loop bench, tt: settling run | schematic (detector, pump, filter, bias) |
| supply power at 4 GHz, tt (`power_mw`) | 0.924 mW | 20 mW | loop bench, tt: short transistor run | schematic |
| oscillator periods per feedback period, tt | 16 | 16 | loop bench, tt: short transistor run | schematic |
| tuning at the preset band 11, tt | 4.10 GHz at 0.35 V, 4.0 GHz at 0.295 V | | loop bench, tt: tuning run | schematic |
| bias start within 5 % (`start_ns`), worst of supply ramp, enable and no current | 3.24 (tt), 8.48 (ss), 1.21 (ff) ns | 20 ns | bias bench | schematic |
| lowest band at 0.25 V (`fmin_ghz`) | 2.448 (tt), 1.965 (ss), 2.853 (ff) GHz | 3.0 GHz at most | ring bench | schematic |
| highest band at 0.45 V (`fmax_ghz`) | 5.497 (tt), 4.136 (ss), 7.070 (ff) GHz | 4.0 GHz at least | ring bench | schematic |
| least band overlap (`overlap_pct`) | 24.1 (tt), 23.2 (ss), 19.7 (ff) % | 10 % at least | ring bench | schematic |
| Kv/N at both window ends, bands in use | 91 to 102 (tt), 82 to 92 (ss), 103 to 121 (ff) MHz/V | 65 to 130 MHz/V | ring bench | schematic |
| restart from the enable | differential, 33 ps (tt), 40 ps (ss), 28 ps (ff) to the first p0 rise | | ring bench | schematic |
| CPU rate of the whole transistor loop | 0.436 min per simulated ns, 1369 devices, 2.0 ps mean step | | `make slice`, tt (`doc/runs/slice-tt.txt`) | schematic |
| random jitter, 1 to 125 MHz at 4.0 GHz, tt (`jitter_ps`) | 2.30 ps, of which the ring and its tail 2.15 ps | 4.0 ps | `make budget` (`doc/runs/budget-tt.txt`, `doc/budget.md`) | estimate from schematic .noise and impulse sensitivity, with an assumed reference and budgeted dividers |
| logic bench (`failures`, `cases`, `unknown_outputs`) | 0 failures in 36 cases, 0 unknown outputs | 0, at least 7, 0 | `signoff sim` of the logic bench (`doc/runs/logic.txt`), cases listed in `doc/logic.md` | model |
| div678 starts that do not count right within 4 output cycles, 16 states at each of 6, 7, 8 (`wrong_starts`) | 0 (tt), 0 (ss), 0 (ff); 12 at tt with the correction removed (`make div678-plain`, `doc/runs/div678-plain-tt.txt`) | 0 | div678 bench (`doc/runs/div678.txt`) | schematic |
| UP and DN pulse mismatch over 0.25 to 0.45 V (`mismatch_pct`) | 1.48 (tt), 0.47 (ss), 4.16 (ff) % | 5 % | pump bench (`doc/runs/pump.txt`) | schematic |
| compliance, both currents within 10 % of their value at 0.35 V | 0.188 to 0.603 (tt), 0.195 to 0.554 (ss), 0.201 to 0.643 (ff) V | | pump bench | schematic |
| keeper error in standby, worse window end (`keeper_mv`) | 1.32 (tt), 1.84 (ss), 1.25 (ff) mV | | pump bench, operating point | schematic |
| held droop at 0.25 and 0.45 V (`droop_lo_v_per_s`, `droop_hi_v_per_s`) | -0.54 and -2.08 (tt), -0.26 and -5.10 (ss), -0.84 and -3.20 (ff) V/s | | pump bench, operating point | schematic |
| pump_en rising to matched UP and DN pulses (`enable_ns`) | 0.5 at tt, ss and ff, the first pulse pair | 4 ns | pump bench | schematic |
| preset from a discharged filter to 1 mV of vmid (`preset_ns`) | 294.9 (tt), 516.7 (ss), 150.8 (ff) ns | 1000 ns | pump bench | schematic |
| loop bench at tt after the divider, pump enable and preset repairs | locked = 1, spe_ps 2.032, power_mw 0.951, short run 43.4 to 14.6 ps; 0 with the pump disabled, the bias line now staying at 0.34 V (`doc/runs/loop-pump-off-tt.txt`) | | loop bench, tt (`doc/runs/loop-split-tt-repairs.txt`) | schematic, with the behavioural oscillator and dividers in the settling run |
| bias start after the preset follower was added (`start_ns`) | 3.232 ns (tt) | 20 ns | bias bench, tt (`doc/runs/bias-tt-repairs.txt`) | schematic |
| bandwidth, least margin over N = 12, 14, 16 and both window ends (`bw_mhz`) | 10.52 (tt), 7.70 (ss), 13.74 (ff) MHz | 5 to 15 MHz | model bench (`doc/runs/model-*.txt`) | model, with parameters from the schematic blocks |
| phase margin, least over N and window ends (`pm_deg`) | 63.84 (tt), 64.81 (ss), 61.28 (ff) deg | 50 deg at least | model bench | model, with parameters from the schematic blocks |
| model against transistors on the 100 ps step (`agreement_pct`) | 5.23 % (tt); 7.24 % with a 5 mV preset error (`make loop-preset-offset`) | 20 % at most | loop bench, tt: settling run against the model (`doc/runs/loop-agreement-tt.txt`) | schematic and model |

The ring, bias and loop figures are those of the last whole `.ci/run` on a clean clone (21 minutes of wall time, of which the loop bench at tt took about 21 CPU minutes and ran beside the others). `signoff sim` of the ring, bias and loop benches before it gave the same figures (`doc/runs/bias.txt`, `doc/runs/loop-split-tt.txt`). The rows not met are in `signoff/pending`.
 Every figure above names the run that made it and whether it comes from the schematic (transistors in ngspice) or the model. Nothing is extracted. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and Python 3.11 or newer. `signoff run signoff/lugsail.toml` runs every bench at the locked corners and judges each figure against the locked limits in `signoff/lugsail.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

## Commands

Run the closed loop on transistors (about three CPU hours a corner):

    make loop CORNER=tt

Run the tests:

    make test

Both create the local Python environment (`.venv`, from `requirements.txt`) on first use. Other targets:

| Target | Runs |
|---|---|
| `make loop-split CORNER=tt` | the loop bench as CI runs it: settling run and short transistor run |
| `make blocks BLOCK=ring CORNER=tt` | one bench at one corner (`ring`, `bias`, `loop`) |
| `make bias-no-start CORNER=tt` | the bias bench on a copy with the start-up pull-down removed, which must miss `bias_start` (`doc/runs/`) |
| `make loop-pump-off CORNER=tt` | the loop bench with the pump disabled in the short run, which must print `locked = 0` (`doc/runs/`) |
| `make blocks BLOCK=div678 CORNER=tt` | the divider from all 16 states at each ratio; `BLOCK=pump` gives the pump's currents, compliance, keeper, droop, enable and preset |
| `make div678-plain CORNER=tt` | the div678 bench on a copy without the self-correction, which must miss `div678_starts` (`doc/runs/`) |
| `make slice CORNER=tt` | the CPU rate of the whole transistor loop over 20 ns |
| `make budget` | the jitter estimate at tt, N = 16, and its plot `doc/plots/phase-noise.png` (`doc/budget.md`) |
| `make budget-linearity` | the same estimate with kicks of half the charge |
| `make budget-symmetry` | the same estimate with the kicks into p3 |
| `make model` | the logic around the real-number model in Verilator and Icarus, with the reset test (`doc/logic.md`) |
| `make blocks BLOCK=model CORNER=tt` | the model bench: block parameters into `loop.params`, alpha, beta, bandwidth and phase margin over N (`doc/model.md`) |
| `make loop-preset-offset CORNER=tt` | the loop bench's settling run again from 5 mV above the preset, which must move `agreement_pct` by under 5 points (`doc/runs/`) |
| `make signoff` | the whole sign-off, as CI runs it |
| `make pending` | the open items |

## How the loop is verified

The whole transistor loop (1369 devices when the slice was run, before the bias's start-up path added five) runs at 0.436 CPU minutes per simulated nanosecond at tt (`make slice`), so a 100 ps step settling over 400 ns would take about 175 minutes a corner. The loop bench in CI therefore uses the two-run split. The settling run closes transistor detector, pump, filter and bias around a behavioural oscillator and divider (`benches/standin/vcodiv.sp`), whose tuning curve is fitted to a transistor run of the whole core at the preset band at the same corner. The short run puts the whole loop on transistors for ten reference cycles, started near lock with the reference leading by 50 ps, and checks that every reference period holds 16 oscillator periods and that the control voltage moves to cancel the offset. `locked` is 1 only when the settling run locks (equal counts, a mean offset within 15 ps and a phase error moving less than 2 ps peak to peak over the last 16 cycles) and the short run counts right, shrinks the offset with a control voltage moving the right way, moves the filter capacitor by at least half the charge the nominal 50 uA pump should have delivered over its pulses, and keeps the bias line within 10 % of its operating point. `spe_ps` is printed only for a settled loop, and `power_mw` only from a short run whose count, correction, charge and bias are right. The whole-core runs start without an operating point, from initial conditions on the supply, the logic levels, the held ring and the operating point of bias, pump and filter. `make loop-pump-off` runs the same bench with the pump disabled in the short run, the case the decision must refuse. `make loop` runs the whole transistor loop from the 100 ps shift and records its figures in `doc/runs/`. Every run is capped by a count of accepted time points and fails when the cap is reached.

The short run is also judged against a free run with the pump disabled, started from the same state under the same reference and run beside it as a second ngspice process, and `locked` needs the short run's last offset to be smaller than the free run's. A reference period that holds two feedback edges is an error, not an offset. At tt this decision gave `locked` = 1, with the short run's offset at 13.53 ps against 70.01 ps in the free run, in 22.5 minutes of wall time and 31.4 CPU minutes (`doc/runs/loop-split-tt.txt`, schematic). With the pump disabled (`make loop-pump-off`) the short run is its own free run, and the bench gave `locked` = 0 (`doc/runs/loop-pump-off-tt.txt`). Every bench prints `cpu_minutes`, the CPU time of the script and of its ngspice runs, and `make blocks MISMATCH=1` passes the switch to the bench, which fails while it has no mismatch case (`doc/runs/mismatch-tt.txt`).

## Layout

| Path | Contents |
|---|---|
| `analog/` | one subcircuit a block, and `pll_core.sp`, the analog top that the benches include |
| `benches/` | command benches for `signoff`, the behavioural stand-in of oscillator and dividers, and the designers' block decks under `design/` |
| `lugsail/` | deck writing, the ngspice runner and the measurements, with their tests in `tests/` |
| `rtl/` | the control logic, one module a file, top `lugsail_logic` |
| `model/` | the real-number model of the analog blocks in SystemVerilog |
| `tb/` | the self-checking logic bench and the reset test |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, failures met on the way, attempts at missed limits, recorded runs |
