# Restart bench stopped at ff with a time step too small

## What failed

The first run at ff, the enable start of seed 1 at N = 14, stopped at 6.10 ns of 7.02 ns with "Timestep too small ... trouble with node vdd", so ngspice exited 1 and the bench failed before judging any run. The stop came on a rising edge of the divider output, 3.66 ns after the one before. Up to the stop the ring ran in the differential order, and the one whole feedback cycle held 14 tap rises. The same deck without offsets (the bench's probe) ran clean, and at tt and ss all 40 runs finished at 2 ps.

## Cause

The run uses a largest step of 2 ps. At ff and -40 C the divider's edges are the fastest of the three corners, and the BSIM-CMG devices could not converge on one of them at that step, which the div678 bench met at ff as well (div2 sweep and divider decks). The same deck at a largest step of 1 ps reached its stop time (7031 points, 116 s) and gave the same judgement: differential, count right from the first cycle, start 0.022 ns.

## Fix

A restart run that stops with a time step too small runs once more at 1 ps, and any other error still stops the bench. The retry is printed in the bench's log. tests/test_restart_bench.py covers both paths.

## After the fix

The whole ff run (make restart at ff, bench of 49a74cb, 2026-12-21) retried 15 of its 40 runs at 1 ps, 7 enable starts and 8 ramps, and every retry finished and passed. The other 25 finished at 2 ps. With three runs side by side (LUGSAIL_NGSPICE_RUNS=3) the ff run took 99 minutes of wall time on a loaded machine against a time-out of 120. Why the step fails at node vdd at ff has not been traced further.
