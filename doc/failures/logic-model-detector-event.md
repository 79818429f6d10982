# Pump current lost at the end of each pulse under Verilator

## What failed

The relock case passed in Icarus (lock 0.704 us after leaving standby) but under Verilator the lock flag never returned. The loop settled with the feedback 62 ps late, an UP pulse of about 100 ps in every cycle and wide high, while ctrl stayed still.

## Cause

The detector model cleared UP and DN with blocking assignments in the process that waits out the reset delay. Under Verilator the filter model did not see that change, so it kept both currents applied until the next UP edge, and the small difference of source and sink current over the rest of the cycle cancelled the charge of the pulse. Adding a probe process moved the scheduling and hid the failure, which points to the order of evaluation in one time step.

## Fix

The detector now drives UP, DN and their reset with nonblocking assignments, and each fine step of the pump model (20 ps while it drives the filter) reads UP and DN again. The relock case then locked in both simulators.
