# Whole-loop runs at ff stopped on the reference input

## What failed

With the duty detector's own window comparators in the core, the loop bench at ff stopped in its short run and in the pump-off free run beside it, both with "Timestep too small ... trouble with node ref", at 7.82 ns and 3.82 ns, the same point of the reference period (`signoff sim signoff/lugsail.toml loop --corner ff`, commit bbc30c7, 2026-12-21, schematic). The settling run and the free runs with the reference held low had run to their ends. Before the change of the detector the same bench had run through at ff in CI.

## Cause

The detector's clock is the reference net in the loop's decks, which the bench drives through 1 kohm and 10 fF. The window comparators were clocked through pass gates whose channels joined clk to the small gated clock nodes (0.15 fF of wire and two inverter gates), so each reference edge met a node far faster than the rest of the net, and at ff and -40 C the solver could not follow it. The detector bench, whose clock has its own source, did not show it.

## Fix

The pass gates take a clock buffered by an inverter from clkb (`wclk`, 2 fins), so the reference net drives gates only. With that the pump-off free run at ff ran through the stop at 3.82 ns (a copy of its deck run to 8.5 ns at 2 ps, schematic), but in the CI run of b0b68b1 the short run at ff still stopped at 7.82 ns, and went again at 1 ps, which doubled its cost. A copy of that short run's deck with the detector's clock driven from a source of its own (the reference's waveform through its own 1 kOhm and 10 fF) ran through 8.5 ns at 2 ps, so the coupling of the detector's clock input onto the reference net, not the step, is what stops it.

The loop bench now runs a whole-core run that ngspice stops with a time step too small once more with the detector's clock on its own source at the same step, and then at half the step (1 ps), and prints the step and the clock that completed (`short_step_ps`, `short_clock_apart` and likewise for `short_free` and `free`). The detector's clock input itself is not yet changed.

With the buffered clock the detector bench's ripple run at ff stopped at 52 ps with a time step too small on wlo, the marginal start that the detector's own note describes. That run now goes again at a third of its 3 ps step, and the bench prints the step that completed (`ripple_step_ps`); at ff the rerun met every detector row (`signoff sim signoff/lugsail.toml dutydet --corner ff`, 2026-12-21, schematic), and at tt the first run completed.

The stop was later traced to the open wide output of the detector, not to the clock input (see "Whole-loop runs stopped by the open wide output"). The retry with the detector's clock on its own source has been removed.
