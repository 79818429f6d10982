# Relock case drifting outside the temperature range

## What failed

The model bench at ss with every wire load doubled stopped because its relock case found no lock within 20000 cycles of leaving standby (`make wireload-model`, commit bd9cc04, `doc/runs/wireload/model.txt`). The logic had stepped to band 15 and then set its calibration failure flag, with ctrl at 0.471 V.

## Cause

The relock case drifts 20 C toward the nearer window end. At ss the corner is at 125 C, ctrl sat above vmid in band 15, and that direction is warming, so the case carried the ring to 145 C, outside the specified range, where the band tables are extrapolated. There band 15 could not reach 4 GHz and the window check ran out of bands. The ff corner (-40 C) drifted to -60 C the same way in the CI run of 022ab6e, which gave 0.688 us.

## Fix

The case drifts inward when the nearer window end lies outside the range (`tb/logic_tb.sv`, relock case), and prints the drift it used. On the parameter files of the CI run of 022ab6e the relock is 0.832 us at ss (-20 C, unchanged) and 0.704 us at ff (+20 C), tt still steps the band after 1.152 us, and the doubled-wire ss file relocks in 0.848 us (`lugsail.logicsim.relock` in Icarus, 2026-12-21, model). On a failed relock the case now also prints the sequencer's state, the band and ctrl.
