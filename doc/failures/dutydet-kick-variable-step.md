# Kick runs with a longer step between the events

## What failed

Most of each kick run is quiet, so the runs were tried with a longer largest step between the window check's events (tt, kick at the low window end, decks of the CI run of b3ee7e5, 2026-12-22, not recorded). At 10, 20 and 40 ps the run stopped on the first comparator clock at 22.03 ns with a time step too small, also with reltol 1e-4, and at 20 ps with xmu 0.4, trtol 1 or gear as well. A pwl source on an unconnected node with a corner 30 ps before each event stopped the run on the first select edge at 2.02 ns. An isolated capacitor driven with bursts of 40 to 100 ps period around each event held the step near 5 ps on the clock edges, and with a 20 ps largest step the run still stopped at 22.04 ns. With the bursts and a 50 or 100 ps largest step it stopped before the first select edge, while the bursts were cutting the step down from its largest.

## Cause

Each stop followed 14 rejected points in a row, so no shorter step converged from the last accepted point. The stops on a clock came 5 to 45 ps after the middle of its edge, while the comparator at the window end resolves, and that comparator starts from balance because ctrl sits at the window end. Where the points fall decides whether Newton converges there, which was not traced further. Only runs on a uniform grid have come through, at 5 ps at tt and ss and at 3 ps at ff, where the checked copy alone also stops at 5 and 4 ps on the first clock.

## Fix

The step is kept uniform, and the cost was taken from the quiet copy instead (`benches/dutydet.py`, `ctrl_kick`): it runs in its own deck at a 100 ps step, and the checked copy's deck holds half the devices. A checked copy that stops goes again at 3 ps and then at 2 ps.
