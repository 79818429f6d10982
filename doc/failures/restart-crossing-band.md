# Restart bench at the crossings without a band of its own

## What failed

The first run of the restart bench at ss_cold (make restart-crossing, 2026-12-21, commit 0d8f8e3) took the band of its process, band 15 as at ss. Its probe of the nominal ring gave tap_ghz = 4.7590, where the bench intends a band near 4.0 GHz at a control of half the supply. The run was stopped by hand after the probe, before any seed was judged, and gave no figure.

## Cause

The bench chooses its band by corner name (11 at tt, 15 at ss, 6 at ff). At -40 C and 0.665 V the ss ring runs faster than at ss, so the top band overshoots the target by about 19 %. A run at that band would judge the dividers at a higher tap frequency than the loop uses, so its result would not stand for ss_cold.

## Fix

The fallback to the process's band was removed, so the bench again refuses a corner that has no band chosen. Each crossing needs its own band, taken from the ring bench's band frequencies at that crossing, before the restart bench can run there. That has not been done, and the restart bench has not run at any crossing.
