# Restart runs stopped at ff with a 4 ps step

## What failed

With the model bench's divider restart runs at a largest step of 4 ps (`LUGSAIL_NGSPICE_RUNS=2 signoff sim signoff/lugsail.toml model --corner ff`, schematic, commit b834d75, 2026-12-23), the runs at N = 12 and 14 stopped at 3.43 and 2.11 ns of 13.2 ns with a time step too small on the tap, and the bench printed no figure. The run at N = 16 at ff, and all three at tt and ss, reached their stop time at 4 ps.

## Cause

Both stops came while div2 toggled on the 3.0 and 3.5 GHz taps, long before the release at 8.2 ns. The divider decks have stopped the same way at steps over 2 ps before (failure notes "div2 sweep aborted at low clock rates" and "Restart bench stopped at ff with a time step too small"), and it was not traced further.

## Fix

A restart run that ngspice stops goes again at 2 ps, the step that the div678 bench uses, under its own name (`divider_restart_12_2ps`, `divider_restart_14_2ps`), and the stopped run's log stays beside it.

## After the fix

In the run at ff on commit 5034e8e (`LUGSAIL_NGSPICE_RUNS=2 signoff sim signoff/lugsail.toml model --corner ff`, 2026-12-23) the runs at N = 12 and 14 stopped at 4 ps as before, went again at 2 ps and gave restart_fall_12_ns 4.2480 and restart_fall_14_ns 4.2242, the figures of the CI run of b3ee7e5. The stopped runs cost 0.09 CPU minutes each.
