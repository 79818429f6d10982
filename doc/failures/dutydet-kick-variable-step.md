# Kick runs with a longer step between the events

## What failed

Most of each kick run is quiet, so the runs were tried with a longer largest step between the window check's events (tt, kick at the low window end, decks of the CI run of b3ee7e5, 2026-12-22, not recorded). At 10, 20 and 40 ps the run stopped on the first comparator clock at 22.03 ns with a time step too small, with reltol 1e-4, xmu 0.4, trtol 1 and gear as well. A pwl source on an unconnected node with a corner 30 ps before each event stopped the run on the first select edge at 2.02 ns. An isolated capacitor driven with bursts of 40 to 100 ps period around each event held the step near 5 ps on the clock edges, and the run still stopped at 22.04 ns. With a 50 or 100 ps largest step the run stopped before the first select edge, where the step was falling from its largest.

## Cause

Each stop followed 14 rejected points in a row, so no shorter step converged from the last accepted point. On a comparator clock the comparator at the window end starts from balance, because ctrl sits at the window end, and how its latch resolves depends on where the points fall. Only runs on the uniform grid have come through, at 5 ps at tt and ss and at 3 ps at ff, where the check copy alone also stops at 5 and 4 ps on the first clock.

## Fix

The step is kept uniform, and the cost was taken from the quiet copy instead (`benches/dutydet.py`, `ctrl_kick`): it runs in its own deck at a 100 ps step, and the check copy's deck holds half the devices. A check copy that stops goes again at 3 ps and then at 2 ps.
