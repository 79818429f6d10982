# Pump fault not caught with the switch at half its fins

The first planted fault for `pump_matching` gave the DN steering switch to out 4 fins, half those of its twin to the dummy. The pump bench on a patched copy (`signoff sim signoff/lugsail.toml pump --corner tt`, commit f7df3ba, schematic, 2026-12-22) gave `mismatch_pct` = 4.718 %, so the row was met and the fault would not have been caught.

## Cause

The replica amplifier matches the source to the sink while both currents flow into the dummy, so only a difference between the out branch and the dummy branch reaches the matching. The extra drop of the 4-fin switch lowered the DN current by 4.3 % at 0.22 V and 2.5 % at 0.35 V, less than the 5 % of the row. For the same reason a fin slip in the bias diode or the sink mirror moves both currents together, and none was run as a fault.

## Fix

The fault gives the switch 2 fins, the count of the steering gates above it in the netlist (`tests/cases/cp-dn-switch-two-fins.patch`). It gives 21.569, 29.580 and 17.472 % at tt, ss and ff and is caught at every corner (`doc/runs/fault-cp-dn-switch-two-fins.txt`). No circuit under analog/ was changed.
