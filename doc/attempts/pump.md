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
| 2 | Ten inverters | ss still misses a 143 ps pulse and sets wide only from 183 ps |
| 3 | Eight inverters | see the results below |

## Reset overlap (pump_pfd.sp, schematic)

The overlap of UP and DN at zero phase difference must lie between 30 and 60 ps at every corner.

| Attempt | Change | ff | tt | ss |
|---|---|---|---|---|
| 1 | Two inverters after the reset gate | | 51 ps | |
| 2 | Reset gate alone, 2 fins | 30.0 ps | 40.0 ps | 53.3 ps |
| 3 | Reset gate of 1 fin | 38.6 ps | | 66.0 ps |
| 4 | 2-fin gate with a 2-fin 40 nm inverter load | 33.5 ps | | 58.3 ps |
| 5 | 2-fin gate with a 2-fin 20 nm inverter load | 34.2 ps | | 57.1 ps |

## Keeper error at held = 0.45 V on ss (pump_droop.sp, schematic)

The keeper must hold out within a few mV of held, so that the open hold switch leaks little.

| Attempt | Change | Keeper error | Leakage at held |
|---|---|---|---|
| 1 | 16-fin source | 23 mV | 1.9 nA |
| 2 | 32-fin source, 24-fin PMOS steering switches | 125 mV | 70 nA |
| 3 | Drain switches on each amplifier pair | 35 mV | 3.5 nA |
| 4 | Amplifier loads of 4 fins | 0.8 mV | 42 pA |

## Preset path to C1 against standby leakage (pump bench, schematic)

The preset must settle well inside the 1000 ns row, and a switch on held adds gate leakage to C1 in standby. The figures are the preset settling and the leakage at held = 0.45 V.

| Attempt | Change | Preset, tt | Preset, ss | Leakage at 0.45 V, ss |
|---|---|---|---|---|
| 1 | Follower on vmid, 32-fin NMOS from ctrl to series across R only | stopped after 20 ns with trap, held then at 50 mV, because the hold switch barely conducts near 0 V | | |
| 2 | 32-fin NMOS from ctrl straight to held, gear integration | 254.9 ns | | 87 pA |
| 3 | The same switch with 8 fins | 294.9 ns | 516.7 ns | 61 pA (54 pA without the switch) |

## UP and DN under mismatch at ff (pump bench, MISMATCH=1, schematic)

The figure is the worst difference of the UP and DN currents against their mean at 0.25, 0.35 and 0.45 V over 20 seeds of 12 mV sigma. The budget is 5 %.

| Attempt | Change | Without mismatch, ff (0.25, 0.35, 0.45 V) | Worst seed, ff |
|---|---|---|---|
| 0 | Dummy capacitor 4 pF (as before) | 1.3, 3.9, 4.1 % | 6.94 % (seed 4) |
| 1 | Dummy capacitor 8 pF, because the replica amplifier followed the dummy's droop within each UP pulse (vbp fell 2.5 mV and the source current rose from 63 to 74 uA across the pulse at 0.45 V) | 0.7, 2.0, 2.1 % in single pulses, 2.117 % in the pump bench | 4.249 % (seed 11) |

The same case at ss with the 8 pF dummy capacitor gives 0.31 % without mismatch and 5.288 % at the worst seed (seed 12), so the ss figure is missed after attempt 1 (pump matching runs at ss). No attempt at ss has been made yet. A seed check at ss puts 2.2 points of seed 12 in the replica amplifier's input pair, 0.6 in its loads and 1.9 in the steering switches (pump seed check at ss).
