# pfd_gain_high

Row pfd_gain_high: the net on time of the pump (UP width less DN width) over a phase error of 2 to 20 ps, after the net width at zero error, is at most 1.2 (`pfd.gain_max`, detector bench, schematic). The greatest ratio always comes at the smallest errors. The cause is in the failure note "Detector gain above 1.2 at small phase errors".

| Attempt | Change | gain_max (tt, ss, ff) | Run |
|---|---|---|---|
| 0 | the design before this row was worked on | 1.200, 1.204 (missed), 1.192 | `signoff sim signoff/lugsail.toml pfd --corner C`, commits 3a1a731 and a906bb2, 2026-12-21 (run record of the detector bench) |
| 1 | the three nmos of each set gate (up_b, dn_b) from 1 to 2 fins, and the two nmos of the pull-down of each output latch node (up_q, dn_q) from 2 to 4 fins | 1.109, 1.118, 1.110, met | `signoff sim signoff/lugsail.toml pfd --corner C`, commit edfbad3, 2026-12-21 20:32 to 20:52 UTC, schematic (run record of the detector bench) |

Attempt 1 is kept. Every other detector row is met at tt, ss and ff with it, as the table below shows against attempt 0. The detector is faster (the delay from the input edge to the UP rise is shorter by 7.3 ps at tt, 9.6 ps at ss and 5.6 ps at ff), and the reset delay is shorter by 1.0 ps at tt, 1.3 ps at ss and 0.8 ps at ff.

| Figure | tt, attempt 0 | tt, attempt 1 | ss, attempt 0 | ss, attempt 1 | ff, attempt 0 | ff, attempt 1 | Row |
|---|---|---|---|---|---|---|---|
| delay_ps | 49.13 | 41.84 | 63.79 | 54.24 | 39.10 | 33.53 | none |
| reset_min_ps, reset_max_ps | 43.93, 43.96 | 42.90, 42.92 | 58.13, 58.16 | 56.80, 56.80 | 34.87, 34.91 | 34.11, 34.13 | 30 to 60 ps |
| skew_ps | 0.248 | 0.279 | 0.318 | 0.315 | 0.251 | 0.266 | at most 2 ps |
| gain_min | 1.090 | 1.046 | 1.116 | 1.058 | 1.074 | 1.037 | at least 0.8 |
| gain_max | 1.200 | 1.109 | 1.204 | 1.118 | 1.192 | 1.110 | at most 1.2 |
| wide_set_min_ps, wide_clear_max_ps | 104.1, 89.2 | 102.2, 87.3 | 137.9, 118.3 | 135.5, 115.8 | 80.1, 65.2 | 78.7, 63.7 | wide_wrong = 0 |

At tt and ff the bench's first run of attempt 1 stopped with a time step too small at 2 ps and went again at 1 ps, as the bench allows, which it had not needed at tt and ff before. Those corners took 7.42 and 8.71 CPU minutes against 1.77 and 2.02, and their gains come from the 1 ps run, while attempt 0 and both ss figures come from 2 ps runs.

## Probes before attempt 1

The change was chosen from short probe runs at ss, which drive the bench's own deck with the cycles 0, 0, 0, 2, -2, 5, -5, 10, -10, 20, -20 and 0 ps and save the internal nodes of the detector (a copy of the bench under build/ with its vector list extended, working tree on commit 2c14ea8, 2026-12-21, schematic). The gain is taken over the shorter sequence, so it differs from the bench's in the last hundredth. The overlap is the UP and DN overlap at zero error.

| Probe | Change from the design before | Greatest gain | Overlap at ss |
|---|---|---|---|
| none | | 1.203 | 58.2 ps |
| a | reset pull-up of b (gbp3) 2 fins | 1.318 | 50.0 ps |
| b | probe a, and the reset trim load 6 fins | 1.266 | 57.0 ps |
| c | the set gate's nmos 2 fins | 1.127 | 63.6 ps |
| d | the nmos of the qb latch gate 4 fins | 1.161 | 62.5 ps |
| e | probes a and c together | 1.194 | 53.7 ps |
| f | probe c, and the pull-down of q 4 fins (attempt 1) | 1.118 | 56.8 ps |

A faster reset of b (probes a, b and e) lets qb, which is still falling when the reset comes, take over the timing of the q fall, and qb differs far more between the two flip-flops than b does. A set gate that settles b sooner (probe c) halves the difference of the b rises but lengthens the reset by the larger drain load on b, past the 60 ps of pfd_reset_max at ss. The stronger pull-down of q in attempt 1 wins that time back after b has risen, so the reset path is not made more sensitive to qb.

The mismatch case of attempt 1 at tt (`make blocks BLOCK=pfd CORNER=tt MISMATCH=1`, 20 seeds of 12 mV, commit 6fa0344 with the pfd.sp of edfbad3, 2026-12-21, schematic) meets every detector row: the reset delay spans 39.64 to 44.13 ps over the plain run and the seeds (40.17 to 45.52 ps before), and the worst seed's skew is 2.413 ps (seed 20) against 2.785 ps before, a figure that no row judges. It took 20.21 CPU minutes against 10.52 (run record of the detector bench).
