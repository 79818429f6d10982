# Phase spacing missed at the buffer outputs

## What failed

The phases bench at ss gives a spacing error of 4.83 ps at the buffer outputs (out0 to out1, rising, seed 2, 3.0 GHz) against the 2.5 ps of the specification, and 18 of the 20 seeds exceed 2.5 ps there. The ring phases p0 to p7 of the same runs stay within 2.26 ps (`signoff sim signoff/lugsail.toml phases --corner ss`, commit d22b596, 2026-12-21, schematic).

## Cause

Each output buffer adds its own delay between its ring phase and its output, and the 12 mV threshold offsets of its devices make that delay differ from buffer to buffer. The spread was broken down by giving offsets to one device group at a time and leaving every other device nominal. The breakdown run is `signoff sim benches/phasegroups.toml phases --corner ss` (commit bf2478c, 2026-12-21, schematic, 7.5 CPU minutes, `doc/runs/phases-groups-ss.txt`), at band 10 and 0.3257 V (2.99 GHz) with seeds 1 and 2 and rising and falling edges, so 32 interval errors a group. The worst column comes from exploration runs of the same decks before that run.

| Offsets on | Devices a buffer | RMS interval error at the outputs (ps) | Worst (ps) |
|---|---|---|---|
| input inverter (Nna, Npa) | 2 a side | 1.22 | 3.11 |
| trim switches (Nsw, Nps) | 9 a side | 0.67 | 1.88 |
| trim driver (Nnb, Npb) | 6 a side | 0.61 | 1.28 |
| second inverter (Nnc, Npc) | 12 a side | 0.49 | 1.32 |
| output inverter (Nnd, Npd) | 8 a side | 0.32 | 0.77 |
| ring (every device, for comparison) | | 0.65 (0.60 at the ring phases) | |
| every device (the bench run, 20 seeds, 3 frequencies) | | 1.67 | 4.83 |

The buffer groups add in quadrature to about 1.63 ps rms, close to the 1.67 ps of the bench run with every device offset. The ring's own part is 0.54 ps rms at the ring phases. The input inverter leads because it switches on the slow edge of a ring phase at ss. The buffer's own breakdown drove the buffer from a short inverter chain rather than from a ring phase, and so did not show the input stage among the leading groups (Output buffer attempts, Delay spread).

The kit's offset is drawn once for each device whatever its size, so only more separate devices average it. A device of one fin is already the smallest gate load, so every extra input device adds one fin of gate load to a ring phase, and the ring has 3.4 % of frequency in hand at ss (range_high, 4.136 GHz against 4.0 GHz). Even an input inverter without offsets would leave the other groups at about 1.08 ps rms. The worst of the 960 interval errors of a run (8 intervals, 2 edges, 3 frequencies, 20 seeds) lies near three sigma, so the outputs would still show about 3 ps. The remaining spread comes from the trim switches and the inverters after the trim node, whose sizes and edges are set by the duty trim range.

## Fix

None yet. The row stays pending. Three attempts built the input inverter of 4, 6 and 8 single-fin devices a side, the last two with smaller fixed varactors in the ring to hold the phase load (Phase spacing attempts). With 8 devices a side the rms error at the outputs fell from 1.67 to 1.43 ps, but the worst of a run stayed at 4.8 to 5.0 ps, and fmax at ss, outbuf_top and outbuf_step at ss all moved the wrong way, so the design is back at attempt 0. The input inverter gave less than its share in the breakdown predicted (0.61 ps at 8 a side against the 0.86 ps that the runs imply).

Meeting the row at the outputs needs the trim node and the stages after it to be redesigned together with the duty trim. The trim switches, the trim driver and the second inverter together leave about 1.0 ps rms, and a trim that moves the falling edge only would keep the switches off the rising edge. That work touches the trim step and range, which are set by the outbuf_step and outbuf_bottom rows.
