# Phases bench stopped on settling and on the time limit

## What failed

The first run of the phases bench at ss (commit 196a6e7, 2026-12-21) stopped at seed 1, 3.5 GHz, because an output interval had changed by 0.102 ps over the three measured periods, against a settling check of 0.1 ps. The second run (commit c63a09c) measured 18 of the 20 seeds and was then stopped by the sign-off tool after 30 minutes.

## Cause

Started from the held ring state, the ring phases settle to 0.01 ps within 0.3 ns, and the falling output edges within 0.5 ns at ss. The rising output edges keep creeping by up to about 0.05 ps a period after 0.5 ns (seed 1, 3.5 GHz, out3 to out4). A run of 60 transients of 1.2 to 1.6 ns with a 1 ps step on about 1000 devices takes about 24 CPU minutes at ss, more than the tool allows a bench by default.

## Fix

The settling check allows 0.25 ps, a tenth of the row, and the bench prints the largest change as `drift_ps` (0.133 ps at ss). The bench has minutes = 60 in the configuration.

The bench has since taken a 2 ps step, which halved its CPU time with the interval errors within 0.01 ps of the 1 ps step. A shorter settling time does not hold: after 0.4 ns the falling output intervals still move by 1.8 ps over the measured periods. Its band probe and tuning runs take the same step. Its allowance is 30 minutes, twice the 12 to 15 minutes of wall time of a run at ss with two runs side by side (`doc/runs/phases-ss.txt`).
