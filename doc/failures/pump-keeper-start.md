# Keeper bench started from an unpowered circuit

The first keeper run used initial conditions on every node (uic), so the bias block started from zero and out, left at 0.4 V, fell to vss before the bias current arrived (pump_keeper.sp, tt, schematic). An initial condition on out was also overridden by the keeper in the operating point. The bench now holds out at 0.4 V through a 64-fin transistor from a 0.4 V source, releases it at 5 ns, and sets only the floating node held by an initial condition.
