# Phase spacing attempts

The row allows 2.5 ps of spacing error at ss under 12 mV sigma threshold mismatch. Each row below is one design state and the figure the phases bench gave for it, from the schematic.

| Attempt | Change | Figures at ss | Run |
|---|---|---|---|
| 0 | Design as it stands: ring stages of 10 single-fin devices a side, tap buffers of 2, output buffer input inverter of 2 | spacing_ps 4.83 (outputs, seed 2, 3.0 GHz), ring phases 2.262, worst at 3.0, 3.5 and 4.0 GHz 4.83, 4.322 and 4.129 | `signoff sim signoff/lugsail.toml phases --corner ss`, commit d22b596, 2026-12-21 |

No size has been changed for this row yet. The breakdown in the failure note on the buffer spread shows that the allowed changes cannot bring the outputs under 2.5 ps. With no offsets at all on the input inverters, the other buffer groups alone leave about 1.08 ps rms per interval and about 3 ps as the worst of a run. An input inverter of 4 devices a side would take its share from 1.22 to about 0.86 ps rms and the total from 1.63 to about 1.38 ps rms (estimate from the breakdown), for 2 more fins of gate load on every ring phase, while the ring keeps only 3.4 % of frequency in hand at ss.
