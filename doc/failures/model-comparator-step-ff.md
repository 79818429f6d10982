# Comparator run stopped at ff with a 5 ps step

## What failed

In the CI run of b3ee7e5 (2026-12-22) the model bench's comparator run at ff stopped at 23.03 ns with a time step too small on the bias divider's top node (`xbias.top`) and ran again at 2 ps, which took 3.98 of the bench's 15.28 CPU minutes. Rerun alone on the same netlist and header, the run stopped at 23.03 ns again. Options that leave the answer alone did not move the stop: `itl4` of 30, 100 and 500, `trtol=1`, `chgtol=1e-16`, `abstol=1e-13`, `vntol=1e-7` and `1e-5`, `gmin=1e-10`, `rshunt=1e9`, `bypass=0` and the KLU solver. With gear integration, a 10 ps step, `xmu=0.4` or `xmu=0` the run stopped earlier, within the first 1.1 ns.

## Cause

Two things, both at ff (-40 C).

With the clock high at the operating point, the strongarm latch of the detector sits balanced between its states (xp and xm both at 0.3689 V). From there any step of about 10 ps stopped the run within 0.2 ns, with nothing else moving.

Each later stop came 20 to 60 ps after a clock edge, while the latch decided (rising edge) or reset (falling edge), whenever the step there was 4 ps or more. The node that ngspice names is the top node of the bias divider, whose time constant is well under a picosecond and which the kick reaches through vhi, as in the detector bench's kick runs (failure note "Kick runs stopped at the first comparator clock"). Without the detector the same deck ran through at 10 ps.

## Fix

The latch starts resolved (`.ic` with xp low and xm at the supply), so the operating point is a stable state. A source on a node of its own has a pwl corner every 5 ps from 5 ps before each clock edge to 80 ps after a rising and 60 ps after a falling edge. ngspice stops at every corner and starts the next step short, so the steps stay under 2 ps through every decision and reset, and the largest step is 20 ps between them. The corners lie on no node of the circuit, unlike the pwl band steps that stopped the first ring sweeps (failure note "Ring band sweep stopped at a source breakpoint").

Run alone on the decks of the CI run of b3ee7e5, the new run went through at tt, ss and ff with 18214 time points each (against 43208 at 5 ps and 108008 at 2 ps), gave every one of the 50 decisions of the earlier runs and an offset within 13 nV of theirs, and took 34 to 38 s of CPU at each corner. A run that still stops goes again at 2 ps throughout. With 40 ps between the windows the run at ss stopped at 67.09 ns, 91 ps after a rising edge and past its window, so the step between them stays at 20 ps.
