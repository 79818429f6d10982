# Duty search: decision decks that stop at 3 ps at ff

## What failed

In the CI run of b3ee7e5 (clean clone, 2026-12-22, schematic) the duty bench at ff made 311 decision runs for its 200 decision decks, against 200 at tt and ss, and they took 20.4 CPU minutes against 7.7 and 8.1. 98 decks ran more than once: 91 ran again whole at 2 ps after a transient stopped with a time step too small at 3 ps, and 7 found no quick operating point for a setting and went on to the full solver, 6 of them ending at 2 ps (the failure note "Duty search: quick operating points that fail at ff"). Those 98 decks took 15.5 of the 20.4 minutes.

## Cause

The CI run's own decks were run again at 3 ps outside signoff (2026-12-22 23:50 UTC, same header and cells). 198 of their 1600 transients stopped, 52 to 64 ps after the clock edge at 30 ps (123 of them at 84.584 ps), each with the step cut from 3 ps to 3.75e-24 s at one time point, and ngspice named `in0`, the first node of the deck, in all but one. In seed 3's deck 4, setting 1, dec stood at 0.750 V, above the 0.735 V supply, and fell to 0.213 V in the last step that was accepted, while the latch had long resolved. dec is the detector's output and carries no load in the decision deck, so its edge is faster than the step. After that step no step size converges. At 2 ps every transient runs through.

## What was tried

| Change | Decks that stopped at 3 ps | Decisions that differ from the CI run |
|---|---|---|
| none (trapezoidal, 3 ps) | 97 of 200 (198 transients) | 3, all in settings that passed in a deck that stopped |
| gear integration at 3 ps | 95 | not counted |
| 1 fF on dec | 3 | 3, the same settings |
| 2 ps from the start | 0 | 2, in decks that had passed at 3 ps (seeds 12 and 17) |

The decisions that differ are those whose input lies within the comparator's numerical resolution of its trip point, where the step alone turns the latch. A decision that turns changes the search's next code for that output, so none of these was taken.

## Fix

The steps stay as they were, and a deck whose transient stops still runs again whole at 2 ps. The deck now skips the settings after the first transient that stops short (`lugsail_short` in the control block), because the rerun replaces their results. Each deck that runs through is unchanged, so every decision and every printed value is that of the CI run.
