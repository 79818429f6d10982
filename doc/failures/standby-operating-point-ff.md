# Standby bench without an operating point at ff

## What failed

In the CI run of 6aab1cf the standby bench gave no figure at ff. ngspice found no operating point for the whole core without a guide, and the guided run, with the loop bench's operating point of bias and pump as a .nodeset, stopped at its first time point with trouble at the bias's top node. The bench had met both rows at ff before the filter's hold switch became a transmission gate and the zero resistor moved to 6.8 kOhm.

## Cause

The guide from the loop bench is an operating point of bias, pump and filter with the loop closed, which no longer lies near the standby state at ff once the hold switch's nmos and its inverter sit on the filter. The same deck with only the held ring and the detector's window inputs as a guide converged, and so did the deck with a smaller shunt (1 Gohm), which the bench does not use.

## Fix

The bench tries the held ring alone as a guide between the unguided run and the whole guide. At ff it now converges there and gives 0.0213 uA for the ring and 205.96 uA for the core, the figures of the run before the change, and tt and ss still converge without a guide (`signoff sim signoff/lugsail.toml standby`, one corner at a time, 2026-12-22, schematic).
