# CI over its cores

## What failed

The CI run of the last landing (ebb3c82) took 3860 s of wall time against the 50 minutes that CI is held to on this machine, and the run before it on 943da96 took 3248 s, with 316 CPU minutes in its benches. On a machine half as fast the same CI would run past the 120 minutes at which CI is stopped.

## Cause

signoff keeps one bench a core, eight at once here, and the loop bench keeps two ngspice runs side by side in its short run. The phases bench, whose 60 transients took 29 CPU minutes in one process, came ninth in the configuration and so started only when a core fell free, and ended last. Running more processes than cores does not share the cores evenly on this machine, it slows each of them: the model bench at tt printed 60.49 CPU minutes with the machine at a load of 12 to 17 (`signoff sim signoff/lugsail.toml model --corner tt`, commit 86b815c, 2026-12-21, 40 minutes of wall time), against 29.76 in the CI run of 943da96, with the same figures to the last digit.

## Fix

Every ngspice run of every bench now takes one of the machine's core slots (`lugsail.spice.machine_slot`, a lock on one of eight files), so the benches together never run more ngspice processes than there are cores. Within that bound a bench keeps up to four runs side by side (the phases seeds, the div678 starts, the model bench's block runs and its relock, drift and jitter runs), which shortens the longest benches once the short ones have ended, and the longest benches come first in `signoff/lugsail.toml`.
