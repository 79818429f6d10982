# Attempts at bandwidth

The row asks for a closed-loop bandwidth of 5 to 15 MHz at every corner.

| Attempt | Change | Figure |
|---|---|---|
| 0 | None: the model bench judged the loop at the ring's gain at both window ends only, where the tuning curve is flattest, and gave 8.46, 6.73 and 11.66 MHz at tt, ss and ff (stopped CI run of 8131d23 (doc/runs/ci-8131d23-stopped.txt)). The review of the control-window change (RW-1) found the gain peaking inside the window at ff. | With the gain also taken from slopes at 0.29, 0.35 and 0.41 V, the ff parameters of that CI run give Kv/N of 98 to 145 MHz/V in the bands in use and a bandwidth of 11.2 to 16.4 MHz, the most at the 0.35 V slope (model, ring slopes from `signoff sim` of the model bench at ff, 2026-12-21, parameters from the CI run's `loop.params`). |

The fix proposed in the review, Ip·R lowered by about 15 % (rset 26.5k to 31k), is not tried yet. It would move every pump figure, the relock at ss (0.864 us, 14 % margin) and the lower bandwidth end at ss (about 5.8 MHz against 5).

The CI run of 943da96, the first with the gain taken inside the window, gave 13.078, 6.731 and 16.386 MHz at tt, ss and ff (`doc/runs/ci.txt`).
