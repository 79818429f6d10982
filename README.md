# lugsail-clock

lugsail-clock is an integer-N charge-pump PLL that multiplies a 250 MHz reference by 12, 14 or 16 to 3.0, 3.5 or 4.0 GHz and delivers eight phases 45 degrees apart, for the PHY of a stacked-memory interface. It is hand-written SPICE on the ASAP7 LVT FinFET models at 0.7 V, for -40 to 125 C, and nothing is drawn. The control logic is SystemVerilog and goes through the ASAP7 OpenROAD flow. The loop, the band plan and the standby that holds the filter capacitor are described in `doc/architecture.md`, and the reviews of the design in `doc/design_review.rst`.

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

Figures of the last `.ci/run` on a clean clone (commit 327ee52, 2026-12-23, empty HOME, 1823 s on this machine with 8 processors, exit 0, `SIGNOFF OPEN`, recorded in `doc/runs/ci.txt`, every printed figure in `doc/runs/ci-figures.csv`). The ring, pump, bias, detector, divider, buffer, duty, phases, standby and loop rows come from the schematic (transistors in ngspice), the bandwidth, phase margin, jitter and relock rows from the model with parameters that its bench measured on the schematic at the same corner, the logic rows from the logic around the model in Verilator and Icarus, and the flow rows from the routed logic with the flow's own parasitics. Nothing analog is drawn or extracted. Where a row is judged over several points, the cell gives the least and the largest or the worst.

| Row | Figure | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| range_low | `ring.fmin_ghz` | 2.5868 | 2.1599 | 2.8694 | at most 3 GHz |
| range_high | `ring.fmax_ghz` | 5.7277 | 4.5164 | 7.039 | at least 4 GHz |
| band_overlap | `ring.overlap_pct` | 38 | 47.07 | 30.11 | at least 10 % |
| phase_spacing | `phases.spacing_ps` |  | 4.544 |  | at most 2.5 ps |
| duty_cycle | `duty.duty_pct` | 50.841 | 51.266 | 49.154 | 48 to 52 % |
| bandwidth | `model.bw_mhz` | 8.123 | 6.755 | 13.149 | 5 to 15 MHz |
| phase_margin | `model.pm_deg` | 65.89 | 68.42 | 60.31 | at least 50 deg |
| jitter | `model.jitter_ps` | 2.815 |  |  | at most 4 ps |
| relock | `model.relock_us` | 0.856 | 0.96 | 0.784 | at most 1 us |
| lock_typical | `loop.locked` | 1 |  |  | at least 1 |
| lock | `loop.locked` | 1 | 1 | 1 | at least 1 |
| static_phase_error | `loop.spe_ps` | 1.224 | 0.622 | 1.284 | at most 15 ps |
| power | `loop.power_mw` | 0.907 |  |  | at most 20 mW |
| model_agreement | `loop.agreement_pct` | 4.62 | 3.76 | 5.42 | at most 20 % |
| reference_spur | `pump.spur_dbc` | -79.82 | -79.59 | -81.04 | at most -35 dBc |
| logic_bench | `logic.failures` | 0 |  |  | at most 0 |
| logic_cases | `logic.cases` | 44 |  |  | at least 7 |
| logic_reset | `logic.unknown_outputs` | 0 |  |  | at most 0 |
| flow_setup | `flow.setup_slack_ps` | 655.01 |  |  | at least 0 ps |
| flow_hold | `flow.hold_slack_ps` | 18.21 |  |  | at least 0 ps |
| flow_routing | `flow.route_violations` | 0 |  |  | at most 0 |
| kv_n_window | `ring.kv_n_mhz_per_v` | 87.38 to 114.13 | 80.09 to 119.95 | 91.29 to 122.26 | 65 to 130 MHz/V |
| window_use | `ring.window_use_pct` | 64.91 | 67.93 | 59.14 | at most 80 % |
| bias_start | `bias.start_ns` | 3.23 | 8.394 | 1.208 | at most 20 ns |
| div678_starts | `div678.wrong_starts` | 0 | 0 | 0 | at most 0 starts |
| restart_error | `div678.restart_error_ps` | -277.3 | 285.9 | -292.5 | -400 to 400 ps |
| pump_matching | `pump.mismatch_pct` | 0.806 | 0.838 | 2.168 | at most 5 % |
| pump_enable | `pump.enable_ns` | 0.5 | 0.5 | 0.5 | at most 4 ns |
| preset_settling | `pump.preset_ns` | 289.7 | 507.6 | 148.1 | at most 1000 ns |
| pfd_reset_min | `pfd.reset_min_ps` | 42.97 | 56.8 | 34.27 | at least 30 ps |
| pfd_reset_max | `pfd.reset_max_ps` | 42.99 | 56.8 | 34.29 | at most 60 ps |
| pfd_skew | `pfd.skew_ps` | 0.287 | 0.315 | 0.264 | at most 2 ps |
| pfd_gain | `pfd.gain_min` | 1.046 | 1.058 | 1.033 | at least 0.8 |
| pfd_gain_high | `pfd.gain_max` | 1.112 | 1.118 | 1.099 | at most 1.2 |
| pfd_wide | `pfd.wide_wrong` | 0 | 0 | 0 | at most 0 cycles |
| div2_fmax | `div2.fmax_ghz` | 14 | 14 | 14 | at least 4.4 GHz |
| div2_enable | `div2.enable_wrong` | 0 | 0 | 0 | at most 0 checks |
| outbuf_step | `outbuf.step_pct` | 0.42 | 0.588 | 0.324 | at most 0.6 % |
| outbuf_top | `outbuf.top_pct` | 56.741 | 57.131 | 54.254 | at least 52.6 % |
| outbuf_bottom | `outbuf.bottom_pct` | 44.648 | 42.615 | 45.927 | at most 47.4 % |
| dutydet_ripple | `dutydet.ripple_mv` | 0.0191 | 0.0081 | 0.059 | at most 1 mV |
| dutydet_decisions | `dutydet.wrong_decisions` | 0 | 0 | 0 | at most 0 decisions |
| dutydet_window | `dutydet.window_wrong` | 0 | 0 | 0 | at most 0 decisions |
| dutydet_offset | `dutydet.offset_mv` | 0 | 0 | 0 | at most 18 mV |
| dutydet_residual | `dutydet.residual_mv` | 0.125 | 0.125 | 0.125 | at most 3.5 mV |
| ctrl_kick | `dutydet.ctrl_kick_mv` | 0.417 | 0.3179 | 0.6074 | at most 1 mV |
| standby_ring | `standby.ring_ua` | 0.0568 | 1.0602 | 0.022 | at most 5 uA |
| standby_core | `standby.core_ua` | 148.227 | 117.723 | 205.964 | at most 240 uA |

Every row is met at tt, ss and ff except phase_spacing at ss, which stands in `signoff/pending` with its cause and attempts. The ring's stages run on a header current that rises with temperature, so its drift at the window middle is 380 to 433 ppm/C and the relock row holds on every die of the model bench's sweep between the corner and tt. The four planted faults of `signoff/lugsail.toml` were each caught. The datasheet (`doc/datasheet.md`, `make datasheet`) gives every row with its margin, its change with doubled wire loads and at the crossings, pins, registers, power by block, standby current, an area estimate and plots. The longest benches in that run took 15.7 (duty at ff), 14.6 (loop at ff) and 7.6 (flow) minutes of wall time, each under half its `minutes` in `signoff/lugsail.toml`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, Verilator 5, Icarus Verilog 13, the ASAP7 kit under `$PDK_ROOT` and Python 3.11 or newer. `signoff run signoff/lugsail.toml` runs every bench at the locked corners tt, ss and ff and judges each figure against the locked limits in `signoff/lugsail.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off. CI (`.ci/run`) installs what it needs, runs `make test` and then `signoff run signoff/lugsail.toml`, and prints the pending list.

## Commands

Run the tests, about 2 minutes:

    make test

Run the whole closed loop on transistors from a 100 ps phase shift:

    make loop CORNER=tt

Both create the local Python environment (`.venv`, from `requirements.txt`) on first use. Costs are for this machine (8 processors).

| Target | Runs | Cost here |
|---|---|---|
| `make loop CORNER=tt` | the whole transistor loop at N = 16 from the 100 ps shift in the band of the band search, recorded in `doc/runs/loop-whole-CORNER.txt` | 83 CPU minutes at tt |
| `make blocks BLOCK=ring CORNER=tt` | one bench of CI at one corner; `MISMATCH=1` adds its mismatch case (20 fixed seeds, 12 mV sigma), which the model and loop benches refuse | 0.1 (outbuf) to 15 (duty at ff) CPU minutes |
| `make model` | the logic around the real-number model in Verilator and Icarus, with the reset test (`doc/logic.md`) | 7 CPU minutes |
| `make budget` | the jitter estimate at tt, N = 16, and `doc/plots/phase-noise.png` (`doc/budget.md`) | 6 CPU minutes |
| `make wireload` | every bench of CI with cwire doubled to 0.3 fF, records in `doc/runs/wireload/`, table `doc/wireload.md` | 370 CPU minutes |
| `make flow` | the logic through the stock ASAP7 OpenROAD flow (`doc/flow.md`) | 10 CPU minutes |
| `make datasheet` | `doc/datasheet.md` and its plots from the committed records alone | seconds |
| `make crossings` | each block's bench and the model bench at the four crossings of `benches/crossings.toml`, records in `doc/runs/crossings/`, table `doc/crossings.md` | 3 to 10 CPU minutes a bench and crossing |
| `make ci-record FROM=DIR` | copies the records of a finished sign-off run in the clone DIR into `doc/runs/` for the datasheet | seconds |
| `make loop-split CORNER=tt` | the loop bench as CI runs it | 12 to 15 CPU minutes |
| `make restart CORNER=tt` | the restart bench under 20 mismatch seeds (`doc/runs/restart-tt.txt`) | 40 to 60 CPU minutes |
| `make duty CORNER=tt`, `make duty-search CORNER=tt` | the duty bench's whole staircase, or the bench as CI runs it | 100, 10 to 15 CPU minutes |
| `make duty-trim` | one whole transient trim at tt with the trim logic in ngspice's d_cosim (not run to its end) | 75 CPU hours |
| `make standby`, `make power CORNER=tt` | the standby bench at three corners, and power by block at 4.0 GHz | 3, 8 CPU minutes |
| `make slice CORNER=tt`, `make hold-compare CORNER=tt` | the CPU rate of the whole transistor loop, and the standby droop against its former shunted estimate | 9, 2 CPU minutes |
| `make budget-linearity`, `make budget-symmetry` | the jitter estimate with kicks of half the charge, or into p3 | 6 CPU minutes each |
| `make signoff`, `make pending` | the whole sign-off as CI runs it, and the open items | |

Planted cases are patches in `tests/cases/` applied to a copy in `build/`, and each target passes only when its copy misses the row it guards: `make bias-no-start`, `loop-pump-off`, `div678-plain`, `divider-release-rising`, `ring-tail-half`, `ring-drift-fixed`, `restart-uncrossed`, `standby-fight`, `window-on-section`, `loop-preset-offset` and `rzero-half`. The four `[[fault]]` patches of `signoff/lugsail.toml` run in every sign-off (`doc/faults.md`).

## Pending

`signoff/pending` is the one list of what is not met or not built, and CI prints it. A row there names the figure, the run that gave it and its recorded attempts in `doc/attempts/`. Failures met during design and their fixes are in `doc/failures/`.

## Layout

| Path | Contents |
|---|---|
| `analog/` | one subcircuit a block, and `pll_core.sp`, the analog top that the benches include |
| `benches/` | command benches for `signoff` (`doc/benches.md`), the behavioural stand-in of oscillator and dividers, and the design decks under `design/` |
| `lugsail/` | deck writing, the ngspice runner, the measurements, the block parameters, the loop model, the jitter estimate and the logic runner, with their tests in `tests/` |
| `rtl/`, `model/`, `tb/` | the control logic (top `lugsail_logic`), the real-number model of the analog blocks, and the logic benches |
| `flow/` | the OpenROAD flow script and constraints |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | architecture, design review, bench methods, datasheet, failures, attempts at missed limits, recorded runs (`doc/runs/history.md`) |
