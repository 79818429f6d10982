# Reset overlap at the lower limit at ff

With no delay stage in the reset path the overlap of UP and DN was 40 ps at tt, 53 ps at ss and 30.0 ps at ff (pump_pfd.sp, schematic), on the lower limit. A 1-fin reset gate moved it to 39 ps at ff but 66 ps at ss, because the weak gate is more corner-sensitive than the rest of the path. The 2-fin gate was kept and a 2-fin inverter input was added on the reset line as a trim load, which gives 34 ps at ff and 57 ps at ss.
