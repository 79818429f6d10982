# Pump source ran out of headroom at ss

At ss with out at 0.45 V the dummy node sat 22 mV below out and UP and DN differed by 3.7 % (pump_cp.sp, ss, schematic). The keeper showed the same 23 mV shortfall at held = 0.45 V, which left 23 mV across the open hold switch and 1.9 nA of leakage (pump_droop.sp, ss). The amplifier output cannot go below about 0.3 V at that input level, and the 16-fin source needed a lower gate voltage. The source now has 32 fins in eight devices and the PMOS steering switches 24 fins, so its gate sits at 0.38 V and the mismatch at ss and 0.45 V is 0.5 %.
