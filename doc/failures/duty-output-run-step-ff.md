# Duty search: an output run with a step too small at ff

## What failed

The first run of the duty bench from signoff/lugsail.toml at ff (schematic, commit f151087, 2026-12-22 02:59 to 03:18 UTC) stopped in seed 6 at its eighth output run, the first run of the chop 1 search after every output had been at codes 9 to 15, with ngspice reporting a time step too small on the ring's enable line (`en`). The bench runs such a run again at 2 ps, and that run stopped as well, at 110 ps. 16 seeds had finished, at 54.78 CPU minutes.

## Cause

At ff the step collapses often: 60 of the output runs of that first run had stopped at 3 ps and passed at 2 ps, against none at tt and ss. This run stops in the trapezoidal integration, at 370 ps with a 3 ps largest step and at 110 ps with 2 ps, at -40 C and the fast corner. The same deck runs through with a 1 ps largest step (1830 iterations against about 900 for a run that passes at 3 ps) and with gear integration at 3 ps. Where the step collapses has not been traced further; the node that ngspice names is a 1 kOhm, 10 fF line held at the supply, the same one named in `doc/failures/duty-staircase-timestep.md`.

## Traced further

In the CI run of b3ee7e5 at ff (2026-12-22) 49 of the 254 output runs stopped at 3 ps and ran again at 2 ps, none at ss and 2 at tt. Three of those decks (seed 8 run 4, seed 12 run 9, seed 1 run 0) were run again at 3 ps outside signoff with every vector written (2026-12-22 23:55 UTC). Each stopped at a time point where the divide-by-2's outputs switch: over the last accepted step halfb went from -0.055 to 0.492 V (seed 12, 276.84 ps), from -0.042 to 0.329 V (seed 1, 552.84 ps) and from 0.787 to 0.422 V (seed 8, 411.84 ps), with its latch nodes beside it. half and halfb carry no load in the bench, so their edges are faster than the step and overshoot the rails, and from there no step size converges. ngspice names `en` in every case, so the name does not point at the cause. A 1 fF load on half and halfb moved the outputs' waves by up to 50 uV at tt (seed 3 run 4 of the same CI run), and a shift of 10 uV in every reading is expected to turn 2 or 3 of a corner's 1600 decisions (the margins in the duty bench's cost record), so the load was not added.

## Fix

An output run that stops with a step too small at 3 ps and again at 2 ps now runs a third time at 1 ps, which keeps the integration method of every other run. The runs at tt and ss had no run stop at 2 ps, so their figures are those the bench gives now.
