# Restart probe at ff on the gated ring

## What failed

The restart bench's probe, which runs the ring without offsets to set the length of every seeded run, did not oscillate at ff on the ring gated in standby. With band 7 the phases ended at p0 = 0.275 V and p4 = 0.472 V after 1.35 ns, and band 6 gave the same result, so the bench fell back to a 4 GHz tap period. The seeded runs at ff still started in the differential mode, and the probe at tt ran at 4.0012 GHz (doc/runs/restart-band-check.txt).

## Cause

Not established. The band change at ff (6 to 7) is not the cause, because band 6 fails the same way. The ring bench starts the same gated ring at ff in every band, so the difference lies in the probe's start (its supply, enable and reset timing) against the gated ring.

## Fix

None yet. The band at ff is 7, the one nearest 4.0 GHz at vdd/2, and the full restart bench at ff has not been run on the gated ring.
