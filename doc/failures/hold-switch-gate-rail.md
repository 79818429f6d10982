# Hold switch: nmos gate returned to the control side

## What failed

The transmission gate that replaced the pmos hold switch adds an nmos whose gate sits at 0 V in standby. Its gate leaks into C1, and with 32 fins the standby droop at the 0.45 V held level went from -3.91 to -6.73 V/s at ss and from -8.67 to -16.09 V/s at the fast, hot, low-supply crossing (the pmos alone from `doc/runs/hold-standby-ss.txt` and `doc/runs/hold-standby-ff_hot_low.txt`) (`signoff sim benches/hold.toml hold --corner ss` and `benches/holdcrossings.toml` at ff_hot_low, uncommitted trials on ada12f0, 2026-12-22, schematic, not recorded). The first fix tried to take the leakage away by returning the gate inverter's nmos to the control side of the switch (series) in place of vss, so that the gate would sit at the held voltage in standby with no field across it. The droop then rose to between -72 and -355 V/s at ss and to -1454 V/s at ff_hot_low.

## Cause

In standby the inverter's pmos is off with its drain at the held voltage, and its leakage from vdd flows through the inverter's nmos into series. The keeper holds ctrl, so that current crosses rzero and the switch into the held node, and it is far larger than the gate leakage it was meant to remove.

## Fix

The inverter is returned to vss, and the nmos of the gate is cut to 16 fins, the smallest that keeps the switch under 0.5 kOhm at the low window end at ss and -40 C (473.7 ohm at vlo, `make hold-switch CORNER=ss_cold`, `doc/runs/hold-switch-ss_cold.txt`). The droop at 0.45 V is then -5.32 V/s at ss and -12.39 V/s at ff_hot_low (same commands with 16 fins, uncommitted, also not recorded), and the model bench takes it from `blocks.hold_leakage` as before.
