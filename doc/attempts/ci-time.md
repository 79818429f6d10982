# Attempts on the row ci-time

CI, `.ci/run` on a clean clone on this machine, must end within 50 minutes. The CI run of b3ee7e5 (2026-12-22) took 3697 s, with 363 CPU minutes of benches on 8 cores. The attempts below each make one bench cheaper without changing what it judges, and each was run one bench at a time at tt, ss and ff with LUGSAIL_NGSPICE_RUNS=3 (schematic). The row itself is judged only by the next whole CI run.

## Detector and div678 benches

| Attempt | Change | CPU minutes tt / ss / ff, CI run of b3ee7e5 | After | Figures |
|---|---|---|---|---|
| 1 | detector bench: a longer largest step between the window check's events (10 to 40 ps, a pwl corner before each event, or bursts on an isolated capacitor that cut the step near the events) | 7.38 / 6.98 / 17.73 | every trial at tt stopped with a time step too small on a comparator clock or while the step fell, not adopted | none (`doc/failures/dutydet-kick-variable-step.md`) |
| 2 | detector bench: the kick's checked and quiet copies in decks of their own, the quiet copy at a 100 ps step and interpolated onto the checked copy's points, the checked copy at 5 ps and again at 3 ps, then 2 ps, after a step too small (commit 26c11ff) | 7.38 / 6.98 / 17.73 | 3.60 / 3.39 / 6.60 (commit 342b838) | the same to the last printed digit, except ctrl_kick at ff, 0.3541 to 0.3540 mV |
| 3 | div678 bench: each restart run ends just after the first fb fall that follows a rise after the release, and a chain stopped with a time step too small runs again at 4 ps before 2 and 1 ps (commit 342b838) | 8.27 / 7.70 / 9.34 | 5.19 / 5.87 / 6.89 | the same to the last printed digit, except restart_error_12_ps at tt, 263.0 to 263.1 |
| 4 | div678 bench at ff: stop the chains stopping at 5 ps with reltol 1e-4, vntol 1e-4, xmu 0.45, gear, gmin, abstol, itl4 or more capacitance on the tap input | 10 of 48 chains stopped | each left chains stopping, not adopted | none (`doc/failures/div678-ff-tap-input.md`) |

The runs after attempts 2 and 3 are recorded in `doc/runs/dutydet-kick.txt` and `doc/runs/div678.txt`. The ff runs of both benches were made with the machine's load near 8. Earlier runs at ff of the same bench code on a lighter load (commit 26c11ff for the detector, and for div678 the working tree that became 342b838, 2026-12-23, at the end of the same records) took 5.97 and 5.34 CPU minutes with the same figures.
