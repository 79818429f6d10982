# Rows that miss with doubled wire loads

With every local net at 0.3 fF (`make wireload`, commit 4602dad, records in `doc/runs/wireload/`, table in `doc/wireload.md`) these rows missed that hold with 0.15 fF:

| Row | Normal load | Doubled load |
|---|---|---|
| pfd_reset_max | 58.16 ps at ss | 71.46 ps at ss |
| pfd_wide | 0 cycles | 6 cycles at ss |
| pfd_gain_high | 1.204 at ss (already missed) | 1.236 at ss |
| outbuf_step | 0.726 % at ss (already missed) | 0.901 % at ss |
| outbuf_bottom | 47.80 % at ff (already missed) | 47.60 % at ff |
| dutydet_decisions | 0 at ss | 1 wrong at ss |

The detector bench stopped at tt and ff on the window setting at 0.20 V, as it does with normal loads since the window change (`dutydet-window-low-end.md`). The pump bench stopped at ff with a time step too small at the reference input in its enable case.

Cause, not traced: the detector's reset path and its pulse width detector are built of one- and two-fin devices with a wire load on every node (`analog/pfd.sp`), so the wire is a large share of each node's capacitance, and the reset delay at ss grew by about a fifth. The buffer's trim node and the detector's comparator were not examined. No fix is made; the rows stand in the pending list under `wireload`.
