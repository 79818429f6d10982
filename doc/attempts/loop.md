# Attempts at lock_typical

The row needs `locked = 1` from the loop bench at tt: the settling run locks, and the short whole-transistor run shows the count of 16 and a correction of the right sign.

| Attempt | Change | Result (loop bench, tt, schematic) |
|---|---|---|
| 1 | Pump enabled after the first pair of edges, the detector left to power up in whatever state the operating point gave | settling run: the control node fell from 0.35 V to 0.08 V and the offset grew past half a period, because the detector paired the first feedback edge with the second reference edge and the pump's source needed about 150 ns to start after its enable |
| 2 | Detector flip-flops cleared by initial conditions, pump enabled from the operating point, pump bias taken from an operating point of bias, pump and filter for the whole-loop runs | settling run locked, static phase error 1.23 ps; short run: 16 oscillator periods in every feedback period, but the offset grew from 41 ps to 70 ps over ten cycles while the control node rose by only 0.1 mV, so no correction was shown and `locked` was 0 |

The feedback count of attempt 2 was first taken between reference edges, which gives 15 when the two clocks slip by a fraction of an oscillator period. It is now taken between feedback edges, which is the divide ratio itself.
