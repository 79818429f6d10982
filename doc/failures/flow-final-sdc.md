# Final timing without 6_final.sdc

## What failed

The first trial of the flow stopped the stock flow at its final report (the make target of `6_report.log`), so that no GDS would be streamed. The final timing in OpenROAD then failed at every corner with STA-0340, because `results/asap7/lugsail/base/6_final.sdc` could not be opened.

## Cause

The final report step writes `6_final.odb`, `6_final.v`, `6_final.def` and `6_final.spef`, but `6_final.sdc` is a copy of `5_route.sdc` that the stock Makefile makes only for its `finish` target, which also streams the GDS.

## Fix

`flow/run.sh` asks the stock Makefile for `6_final.sdc` beside `6_report.log`. The GDS is still not streamed, and the final timing read the routed database, the SDC and the parasitics at each corner.
