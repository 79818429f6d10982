# Pump bench: locked offset not found at ff_slow_rc

## What failed

The pump bench at the crossing ff_slow_rc (ff models at -40 C with slow passives) stopped in its spur case with "the loop is not locked at 1.610 ps: -0.130 ps of net charge remain" (`signoff sim benches/crossings.toml pump --corner ff_slow_rc`, commit bbc30c7, 2026-12-21, schematic). Every pump row before the spur had printed (matching 1.234 %, enable 0.5 ns, preset settling 226.2 ns), but the bench exited with an error, so no row was judged at that crossing.

## Cause

The spur case looks for the feedback offset at which a reference period leaves no net charge on the filter. A first run at zero offset gives the charge, a second run takes the offset that cancels it at the pump current, and a third takes the line through the two. Near zero offset a short UP pulse does not reach the full current, so the charge is not linear in the offset, and at this crossing two steps left 0.13 ps of charge against the 0.1 ps tolerance.

## Fix

The search takes up to four runs after the first, each on the secant through the last two, and still fails when the fourth leaves more than 0.1 ps. At tt, ss and ff the earlier searches ended at their first or second run, which the change leaves as they were.
