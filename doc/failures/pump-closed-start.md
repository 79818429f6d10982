# Closed check read a start-up transient as offset

The first closed check with the slower replica loop showed 25 ps of net DN charge per cycle at zero phase difference, shrinking from cycle to cycle (pump_closed.sp, tt, schematic). The deck set an initial condition on the dummy node, which the amplifier fought in the operating point, so the loop started away from balance and the source node shared charge with out at every pulse. The dummy node is now left to the operating point and only the floating filter nodes get initial conditions, which gives 0.26 ps.
