# Attempts on missed pump figures

## UP and DN match in single pulses (pump_cp.sp, tt, schematic)

The figure is the difference of the UP and DN currents inside 500 ps single pulses, against their mean, worst over out = 0.25 to 0.45 V. The limit is 5 %.

| Attempt | Change | Worst mismatch |
|---|---|---|
| 1 | Dummy capacitor 0.5 pF, amplifier tail 3 uA, 4-fin steering switches | 11.9 % |
| 2 | Dummy capacitor 2 pF | 3.3 % |
| 3 | Steering switches 16 fins (PMOS) and 8 fins (NMOS) for headroom | 5.0 % |
| 4 | Dummy capacitor 4 pF, amplifier tail halved by a stacked device, compensation capacitor 1 pF | 1.4 % |

## Wide after a 150 ps pulse (pump_pfd.sp, schematic)

The detector must raise wide after a 150 ps UP or DN pulse and stay low after a 50 ps pulse, at every corner.

| Attempt | Change | Result |
|---|---|---|
| 1 | Twelve 40 nm inverters in the width delay | tt passes, ss misses a 163 ps pulse |
