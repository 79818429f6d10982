# Short run at tt stopped by the end-time check

## What failed

With band 10 chosen at tt, the settling run locked (static phase error 1.146 ps, agreement 4.53 %) and the start correction put the whole core at 4.0003 GHz, but the bench then failed with "short.sp: stopped at 4.623e-08 s of 4.623e-08 s (step cap reached)" (`signoff sim signoff/lugsail.toml loop --corner tt`, 2026-12-21, commit 7d553bc, schematic). The run had not reached its cap. It took 23129 of its 40000 allowed points and ended at its stop time.

## Cause

The stop time of the whole-loop runs is the first feedback edge plus 10.6 reference periods, a number of many digits (here about 46.2290 ns). ngspice echoes the end of the analysis to five significant digits (4.6229E-08), and the runner counts a run as stopped short when that end falls more than one part in a million below the requested stop. Whenever the sixth digit of the stop time rounds down, a complete run is read as capped. The earlier first edges happened to round the other way.

## Fix

The whole-loop runs now stop at a time rounded to five significant digits, which ngspice echoes exactly. The runner's check is unchanged, so a run that stops short of that time still fails.
