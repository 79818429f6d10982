# Band step after standby on dies between the corners

## What failed

With the model ring's frequency scaled in 1 % steps from 0.96 to 1.04 at tt, the relock case at N = 16 held its band at six scales and stepped it at three: at 0.96 (band 12 to 11, lock flag after 1.520 us), 0.97 (11 to 12, 1.536 us) and 1.02 (10 to 11, 1.536 us). The held relocks took 0.848 to 0.856 us, and N = 12 and 14 at scale 1 took 0.800 and 0.776 us. The bench therefore prints no `relock_us` at tt, and the relock row is not measured there (model bench at tt, 8.2 kOhm filter, commit acb7606, `doc/runs/model-zero-tt.txt`). The same three scales stepped with the 7.8 kOhm and 13 pF filter and, on the same parameter file, with 6.8 kOhm and 10 pF (1.448 to 1.488 us), so the filter does not decide it. At ff the band stepped at scale 0.98 (band 7 to 8, 1.328 us), at the ss_cold crossing at 1.01 and 1.02 (1.736 and 1.704 us), and at the ss_fast_rc crossing on the corner's own die (scale 1.00, band 15 to 14, 1.736 us). ss, ff_hot_low and ff_slow_rc held the band on every die (model bench, commit acb7606, `doc/runs/model-zero-ff.txt` and `doc/runs/crossings/model-*.txt`).

## Cause

A die between the corners settles anywhere in its band, because the band search keeps whichever band holds the target nearest the window's middle, and that can leave ctrl up to half a band step away from it. At tt the bands in use lie about 140 mV apart at 4.0 GHz, and the 20 C drift of the relock case moves the settled voltage by about 80 mV. The two add to more than the half window of 130 mV, so a die that settles far enough toward the end the drift goes to needs the next band after standby. At scale 0.96, for example, band 12 settles near the lower window end and the drift toward colder temperature takes it below 0.22 V. This is the margin that the ring's window_use row measures (116 % at tt, open), seen here on the model.

## Fix

None in the model bench. The relock row cannot be met on every die until the ring's band step and drift fit the control window (window_use under 100 %), or until the logic may step the band after standby within the row's 1 us. The stepped relocks take 1.5 us.

The current-fed ring closes it at the corners. Its drift at the window middle is 433, 384 and 380 ppm/C at tt, ss and ff and window use 64.91, 67.93 and 59.14 %, and the model bench's relock case holds the band on every die of the sweep and at N = 12 and 14: relock_us 0.856, 0.960 and 0.784 us at tt, ss and ff (spec run of commit 8297a77, 2026-12-23, model with schematic block parameters). The crossings are in `doc/crossings.md`.
