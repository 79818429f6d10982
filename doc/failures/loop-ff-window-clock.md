# Whole-loop runs at ff stopped on the reference input

## What failed

With the duty detector's own window comparators in the core, the loop bench at ff stopped in its short run and in the pump-off free run beside it, both with "Timestep too small ... trouble with node ref", at 7.82 ns and 3.82 ns, the same point of the reference period (`signoff sim signoff/lugsail.toml loop --corner ff`, commit bbc30c7, 2026-12-21, schematic). The settling run and the free runs with the reference held low had run to their ends. Before the change of the detector the same bench had run through at ff in CI.

## Cause

The detector's clock is the reference net in the loop's decks, which the bench drives through 1 kohm and 10 fF. The window comparators were clocked through pass gates whose channels joined clk to the small gated clock nodes (0.15 fF of wire and two inverter gates), so each reference edge met a node far faster than the rest of the net, and at ff and -40 C the solver could not follow it. The detector bench, whose clock has its own source, did not show it.

## Fix

The pass gates take a clock buffered by an inverter from clkb (`wclk`, 2 fins), so the reference net drives gates only. As a second guard the loop bench runs a whole-core run that ngspice stops with a time step too small once more at half the step (1 ps) and prints the step that completed (`short_step_ps`, `short_free_step_ps`, `free_step_ps`).

With the buffered clock the detector bench's ripple run at ff stopped at 52 ps with a time step too small on wlo, the marginal start that the detector's own note describes. That run now goes again at a third of its 3 ps step, and the bench prints the step that completed (`ripple_step_ps`); at ff the rerun met every detector row (`signoff sim signoff/lugsail.toml dutydet --corner ff`, 2026-12-21, schematic), and at tt the first run completed.
