# Attempts on the row pfd_wide

The detector must hold wide high for the rest of the reference cycle after an UP or DN pulse of 130 ps or more, and hold it low after one of 70 ps or less (`pfd.wide_wrong`, at most 0 cycles). The pulse is the longer of UP and DN in the cycle, the phase error plus the reset delay. Each attempt ran the detector bench (`signoff sim signoff/lugsail.toml pfd --corner C`) on the schematic. The brackets are the widest pulse of the sequence that left wide low and the narrowest that set it.

| Attempt | Change in the width detector | tt | ss | ff |
|---|---|---|---|---|
| 0 (commit baaa8b3) | eight 1-fin inverters at 40 nm | 104.3 to 124.1 ps, met | 138.4 to 157.9 ps, 2 cycles wrong | 80.2 to 95.2 ps, met |
| 1 (commit 673a761) | the last three inverters at 20 nm | 89.2 to 104.1 ps, met | 138.4 to 157.9 ps, 2 cycles wrong | no figure, the run stopped with a time step too small (see the failure note on the detector bench's time step) |
| 2 (commit 3a1a731) | the last five inverters at 20 nm | 89.2 to 104.1 ps, met | 118.3 to 138.4 ps, met | 65.2 to 80.1 ps, met |

Attempt 2 is kept. The threshold now lies between 65 and 138 ps of pulse over the corners, inside the row's 70 to 130 ps at the pulses the bench applies, and above the pulse of a locked loop at the static phase error limit (15 ps plus a reset delay of 35 ps at ff and 58 ps at ss). The reset delay, skew and gain did not move by more than 0.01 ps or 0.001 between attempts. The pump bench was rerun at tt on attempt 2 (`doc/runs/pump.txt`).
