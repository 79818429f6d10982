# Duty search: an output run with a step too small at ff

## What failed

The first run of the duty bench from signoff/lugsail.toml at ff (schematic, commit f151087, 2026-12-22 02:59 to 03:18 UTC) stopped in seed 6 at its eighth output run, the first run of the chop 1 search after every output had been at codes 9 to 15, with ngspice reporting a time step too small on the ring's enable line (`en`). The bench runs such a run again at 2 ps, and that run stopped as well, at 110 ps. 16 seeds had finished, at 54.78 CPU minutes.

## Cause

At ff the step collapses often: 60 of the output runs of that first run had stopped at 3 ps and passed at 2 ps, against none at tt and ss. This run stops in the trapezoidal integration, at 370 ps with a 3 ps largest step and at 110 ps with 2 ps, at -40 C and the fast corner. The same deck runs through with a 1 ps largest step (1830 iterations against about 900 for a run that passes at 3 ps) and with gear integration at 3 ps. Where the step collapses has not been traced further; the node that ngspice names is a 1 kOhm, 10 fF line held at the supply, the same one named in `doc/failures/duty-staircase-timestep.md`.

## Fix

An output run that stops with a step too small at 3 ps and again at 2 ps now runs a third time at 1 ps, which keeps the integration method of every other run. The runs at tt and ss had no run stop at 2 ps, so their figures are those the bench gives now.
