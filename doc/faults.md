# Planted faults

Each fault is a slip that a designer could make, kept as a patch in `tests/cases/` whose first lines say that it is a deliberate test bug. The `[[fault]]` entries of `signoff/lugsail.toml` name the patch and the row that must catch it. `signoff run` applies each patch with `patch -p1` to a copy of the project, runs the bench that prints the row's figure at every corner where the row is judged, and counts the fault as caught only when the row goes from met on the clean project to missed on the copy. A bench that crashes catches nothing, so each patch leaves the bench able to run to its end.

| Fault | Slip | Part tested | Row |
|---|---|---|---|
| `lpf-rzero-half.patch` | filter zero resistor typed as 4.1 kohm instead of 8.2 kohm | loop filter, through the loop model | phase_margin |
| `cp-dn-switch-two-fins.patch` | DN steering switch to out given 2 fins, its twin to the dummy keeps 8 | charge pump | pump_matching |
| `pfd-ref-long-wire.patch` | ref_n routed ten times as long as fb_n, its wire load 10 x cwire (1.5 fF) | detector, wire loads | pfd_skew |
| `lock-without-wide.patch` | lock detector ignores wide, so equal counts alone raise lock | logic | logic_bench |

## Figures

The circuit and wire-load faults were each run as `signoff sim signoff/lugsail.toml BENCH --corner C` in a copy of the project made by `git archive`, with the patch applied, on 2026-12-22. The clean figures are those of the CI run of 077ebd4 (`doc/runs/ci.txt`).

| Row | Limit | tt | ss | ff | Clean tt, ss, ff | Source | Commit | Record |
|---|---|---|---|---|---|---|---|---|
| phase_margin | 50 deg at least | 37.55 | 39.79 | 33.79 | 60.03, 61.71, 56.53 | model | aa0e456 | `doc/runs/fault-lpf-rzero-half.txt` |
| pump_matching | 5 % at most | 21.569 | 29.580 | 17.472 | 0.806, 0.838, 2.168 | schematic | 1666146 | `doc/runs/fault-cp-dn-switch-two-fins.txt` |
| pfd_skew | 2 ps at most | 11.920 | 16.294 | 8.661 | 0.287, 0.315, 0.264 | schematic | eae2b28 | `doc/runs/fault-pfd-ref-long-wire.txt` |
| logic_bench | 0 failures | 6 | | | 0 | model and logic | | `doc/logic.md` |

The table's phase_margin figures are of the 7.2 kOhm resistor and its 3.6 kOhm patch. With 6.8 kOhm and the patch at 3.4 kOhm the model bench on a patched copy missed phase_margin at 35.28 deg at tt, against 57.99 deg without the patch (commit 704efa0, 2026-12-22). With 8.2 kOhm, C2 at 0.25 pF and the patch at 4.1 kOhm it misses at 44.67 deg at tt, against 66.79 deg without the patch (make rzero-half, commit acb7606, 2026-12-23, `doc/runs/rzero-half-tt.txt`), and the loop model on the ss parameter file gives 45.76 deg; ss and ff were not run on a patched copy. Every circuit and wire-load fault misses its row at tt, ss and ff. The logic fault is judged at tt only. In the CI run of 6887188 (`doc/runs/ci.txt`, 2026-12-22) the fault check of `signoff run` caught all four: logic_bench at 6 failures, pfd_skew at 8.661 to 16.294 ps, phase_margin at 33.79 to 39.79 deg and pump_matching at 17.472 to 29.58 %, each outside its limit at every corner it was run, the same figures as the runs on patched copies above.

## Choice of slips

Halving the zero resistor doubles the zero's frequency and lowers the crossover, so the phase margin falls by about 22 deg at every corner. The bench reads R from the netlist, and `lugsail.loopmodel` gave the same figures on the clean run's parameters before the bench was run. Bandwidth is missed at ss as well (4.286 MHz) and met at tt and ff.

The replica amplifier matches the pump's source to its sink in the dummy branch, so a slip in a mirror moves both currents together and is not seen by pump_matching. The fault therefore splits the out branch from the dummy branch. The same switch at 4 fins gave 4.718 % at tt and was not caught (`doc/failures/fault-pump-switch-half.md`). With 2 fins the DN current into out falls by 7 to 26 % over the window and corners, and UP is unchanged. pump_enable goes unmeasured under this fault, because the pulses after the enable never match within 5 %.

A phase net routed long cannot be caught, because phase_spacing already misses at ss. The reset-delay net would need about 17 ps more delay at tt and 26 ps at ff to pass 60 ps. The skew row has a 2 ps limit against 0.26 to 0.32 ps on the clean detector, and the 1.35 fF added to ref_n delays UP by 8.8 to 16.5 ps while DN moves by under 0.1 ps.

## Cost in CI

| Fault | Bench | CPU minutes at tt, ss, ff | Total |
|---|---|---|---|
| `lpf-rzero-half.patch` | model | 8.36, 6.38, 8.99 | 23.7 |
| `cp-dn-switch-two-fins.patch` | pump | 3.17, 3.35, 3.38 | 9.9 |
| `pfd-ref-long-wire.patch` | pfd | 1.83, 1.81, 1.79 | 5.4 |

These are the benches' own `cpu_minutes` on a machine shared with other runs. In the CI run of 6887188 the four faults took 548 s of wall time after the benches, with 28.9 (model), 11.5 (pump), 6.8 (pfd) and 4.4 (logic) CPU minutes. The model bench runs up to four ngspice processes side by side, and each corner took 5.4 to 5.8 minutes of wall time with the three corners running together.
