# relock

Row relock: lock flag within 1 us of leaving standby after a 20 C drift during standby, with band and trim codes held (model).

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | the design as built: band search with the nearer neighbour, window check after standby | tt: band 10 stepped to 11, lock after 1.20 us; ss 0.856 us and ff 0.712 us with the band held | model bench, 2026-12-21 (doc/runs/model-relock.txt) |
| 2 | control window widened from 0.25 to 0.45 V to 0.22 to 0.48 V (bias divider 17.6k, 10.4k, 10.4k, 17.2k), with the oscillator's band tables measured at both range ends and 20 C from the corner | tt: band 10 settles at 0.4118 V and the 20 C drift takes it to 0.4803 V, 0.8 mV past the window end of 0.4795 V, so band 10 stepped to 11 and lock came after 1.208 us (`relock_stepped_us`); ss 0.864 us and ff 0.712 us with the band held | model bench, tt, ss and ff, 2026-12-21 (doc/runs/model-tt.txt, model-ss.txt, model-ff.txt) |
| 3 | band choice: the other neighbour of 4.0 GHz (band 11) in place of band 10, evaluated on the model's band tables of attempt 2 without a change to the logic, because the search already keeps the band whose count at vmid is nearer the target | band 11 settles at 0.2868 V and 20 C toward the lower end takes it to 0.2126 V, 7 mV under the window end of 0.2197 V, so a band step follows as in attempt 2 | benches/design/band_placement.py on the tt parameter file of attempt 2 (doc/runs/relock-placement-tt.txt) |
| 4 | no change of its own: the model bench on main after the ring's standby gating and the divider's restart, with band tables at vlo, vmid and vhi, the keeper's offset, the window load and the 6.8 kOhm zero resistor | tt: the bench now takes band 11 for N = 16, the 20 C drift goes toward the lower end and the band is held, relock 0.816 us (0.824 us on the same parameter file with 7.2 kOhm, model in Icarus) | model bench, tt, commit 0fcfdbc, 2026-12-22 (doc/runs/model-tt.txt) |
| 5 | no change to the design: the bench judges the row on dies between the corner and tt, the model ring's frequency scaled in 1 % steps (0.96 to 1.04 at tt, 1.00 to 1.04 at ss, 0.96 to 1.00 at ff) at N = 16, and at N = 12 and 14 at scale 1, with the filter of phase_margin attempt 2 (7.8 kOhm, 13 pF) | tt: the band stepped at scales 0.96, 0.97 and 1.02 (up to 1.640 us), the held runs took 0.824 to 0.912 us; ss: 1.056 us with the band held at every scale, over the limit, because C1 had grown | model bench at tt and ss, commit 5e71e8a (doc/runs/model-zero-13p.txt) |
| 6 | filter of phase_margin attempt 3 (8.2 kOhm, 10 pF, 0.25 pF), the same sweep | tt: band stepped at 0.96 (12 to 11, 1.520 us), 0.97 (11 to 12, 1.536 us) and 1.02 (10 to 11, 1.536 us), held 0.848 to 0.856 us at N = 16 and 0.800 and 0.776 us at N = 12 and 14; ss: 0.976 us at every scale (N = 12 and 14 0.880 and 0.872 us), met; ff: band stepped at 0.98 (7 to 8, 1.328 us), held 0.784 us; ss_cold: band stepped at 1.01 (11 to 12, 1.736 us) and 1.02 (1.704 us); ff_hot_low: 0.864 us at scale 0.98, met; ff_slow_rc: 0.848 us at N = 12, met (0.784 us at N = 16 on every die); ss_fast_rc: band stepped at 1.00 (15 to 14, 1.736 us), held 0.944 to 0.952 us at 1.01 to 1.04 and 0.760 us at N = 12 and 14 | model bench at tt, ss and ff, commit acb7606 (doc/runs/model-zero-tt.txt, model-zero-ss.txt, model-zero-ff.txt), and at the crossings (doc/runs/crossings/model-*.txt) |
| 7 | the current-fed ring: headers fed from a current that rises with temperature, its reference of many separate devices (commit 8297a77) | met over the whole sweep and at N = 12 and 14: 0.856 us at tt, 0.960 us at ss, 0.784 us at ff, band held in every run | model bench in the spec run of commit 8297a77 (model) |

After attempt 4 the row is met at tt, ss and ff with the band held: 0.816, 0.912 and 0.784 us (model bench, commit 0fcfdbc). At tt it rests on the band that the search takes on the gated ring's tables, not on a change that keeps a drifted band inside the window, so the cause in the failure note on the band step after standby still holds for a band that settles within about 70 mV of a window end. At the slow-cold crossing (ss models, 0.665 V, -40 C) the relock case drifts 20 C up from -40 C in band 12 and relocks in 0.856 us with the band held (`signoff sim benches/crossings.toml model --corner ss_cold`, commit a5601ac, 2026-12-22, model with schematic block parameters, `doc/runs/crossings/model-ss_cold.txt`), where bandwidth is 6.090 MHz and phase margin 61.03 deg. The other three crossings were not run for the model.

After attempt 6 the row misses on dies between the corners at tt and ff and at two crossings, where it reports not measured, because the band steps after standby (failure note "Band step after standby on dies between the corners"). On the corner's own die (scale 1) the band is held at every corner and crossing except ss_fast_rc. It is met on every die at ss (0.976 us), ff_hot_low (0.864 us) and ff_slow_rc (0.848 us). The filter does not decide the band steps, which came at the same scales with 6.8 kOhm and 10 pF, only the time of a held relock, which the slowest pole near 1/(R·C1) sets.
