# Loop bench stops at ss and ff

## What failed

At ss and ff the loop bench exits after its tuning run with "no control voltage between 0.0 and 0.7 V gives 4e+09 Hz", so it prints no `locked`, `spe_ps` or `power_mw` there (`doc/runs/loop-ss.txt`, `doc/runs/loop-ff.txt`, schematic).

## Cause

The bench runs every corner in band 11, the band that holds 4.0 GHz near the middle of the window at tt. The tuning run measures band 11 at 3.05 to 3.30 GHz at ss and 4.80 to 5.31 GHz at ff over 0.25 to 0.45 V, and the quadratic fit through those points reaches 4.0 GHz at no control voltage from 0 to 0.7 V. The ring itself covers 4.0 GHz at both corners in other bands (ring bench, highest band 4.136 GHz at ss and lowest band 2.853 GHz at ff, `doc/runs/ring.txt`), so the bench's choice of band is at fault, not the ring.

## Fix

The loop bench now chooses its band at each corner by the logic's own rule. For every band that the band search visits, a transistor run of the whole core measures the ring with the preset switch holding ctrl at vmid from the bias, which is the state the search counts in. Each frequency becomes the count of a 256-cycle reference window at N = 16, to the nearest whole edge (4.0 GHz gives the target of 256). The search itself (rtl/band_search.sv) then runs on those counts in Icarus through `lugsail.logicsim.band_search`: a binary search that keeps each trial bit while the count is at most 256, followed by the nearer of the kept band and the band above, the lower one on a tie. A band is measured only when the search first asks for it, so four to six bands are run. The bench prints the chosen band as `preset_band`, fits its tuning run in that band, and runs the settling run and the short run there.

| Corner | vmid | Bands measured (count) | preset_band | ctrl for 4.0 GHz | Run |
|---|---|---|---|---|---|
| ss | 0.3324 V | 8 (176), 12 (213), 14 (238), 15 (253) | 15 | 0.3643 V | `doc/runs/loop-ss.txt` |
| ff | 0.3673 V | 8 (275), 4 (227), 6 (249), 7 (261) | 7 | 0.3314 V | `doc/runs/loop-ff.txt` |
| tt | 0.3498 V | 8 (226), 12 (278), 10 (249), 11 (263) | 10 | 0.4129 V | `doc/runs/loop-tt.txt` |

The bands are listed in the order the search asked for them. The short run then missed at ss for a separate reason, its start off frequency on the whole core (`doc/failures/loop-start-frequency.md`), and the settling run stopped at ff on its time step (`doc/failures/loop-settling-step-ff.md`). With both mended the bench locked at ss and ff. At tt the counts of bands 10 and 11 lie 7 below and 7 above the target, and the search keeps the lower band on a tie, so tt now runs in band 10 where it ran in band 11 before.
