# Duty search: quick operating points that fail at ff

## What failed

In the CI run of b3ee7e5 at ff (clean clone, 2026-12-22, schematic) 7 decision decks, of seeds 8, 9 and 20, found no operating point for one or two of their settings with the quick solver (source stepping alone) and ran again with the full solver. Six of them ran four times (quick at 3 and 2 ps, full at 3 and 2 ps) and one three times, 2.8 CPU minutes in all.

## Cause

Run again with the quick solver outside signoff (2026-12-23 00:10 UTC), seed 8's deck 7 failed on settings 0 and 3, seed 9's deck 7 on setting 0 and seed 20's deck 1 on setting 2, each with "source stepping failed" at -40 C. Why source stepping fails on these settings has not been traced. ngspice then also reports a step too small at the initial time point, and the bench took that for a transient that stops, so it ran the quick deck again at 2 ps, where the operating point failed the same way, before it went to the full solver.

## Fix

A deck whose log holds a failed operating point now goes to the full solver at once, without the quick deck at 2 ps. The full solver's decks are those of the CI run, so the decisions are the same.
