# Loop bench stops at ss and ff

## What failed

At ss and ff the loop bench exits after its tuning run with "no control voltage between 0.0 and 0.7 V gives 4e+09 Hz", so it prints no `locked`, `spe_ps` or `power_mw` there (`doc/runs/loop-ss.txt`, `doc/runs/loop-ff.txt`, schematic).

## Cause

The bench runs every corner in band 11, the band that holds 4.0 GHz near the middle of the window at tt. The tuning run measures band 11 at 3.05 to 3.30 GHz at ss and 4.80 to 5.31 GHz at ff over 0.25 to 0.45 V, and the quadratic fit through those points reaches 4.0 GHz at no control voltage from 0 to 0.7 V. The ring itself covers 4.0 GHz at both corners in other bands (ring bench, highest band 4.136 GHz at ss and lowest band 2.853 GHz at ff, `doc/runs/ring.txt`), so the bench's choice of band is at fault, not the ring.

## Fix

Not made yet. The loop bench must choose its band at each corner the way the band search will, from its own tuning runs, because benches share no results. Until then the rows lock and static_phase_error stand in the pending list with these figures.
