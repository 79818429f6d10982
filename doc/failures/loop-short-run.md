# Short transistor run showed no correction

In the short run at tt the whole loop on transistors started with the feedback 41 ps late and 0.075 % slow. Over ten reference cycles the offset grew by 3 ps a cycle, exactly the frequency error, and the control node rose by 0.1 mV where the pump should have added about 0.24 mV a cycle and a proportional step of several picoseconds a cycle.

A 9 ns rerun of the same deck with the detector outputs and the bias saved showed the cause. The detector pulses are right (UP and DN rise 49 and 86 ps after the reference edge and fall together 78 ps later), but the bias line ibias, started at 0.34 V from the operating point of bias, pump and filter, falls to 0.23 V within 50 ps and to 0.07 V after 9 ns, so neither pump mirror conducts. The whole core has no operating point in ngspice and starts from initial conditions, and the bias block, which has no start-up path, falls from them into its state of no current. The same detector, pump, filter and bias locked the behavioural loop, which starts from an operating point.

Two faults were at work. The run used uic without an initial condition on the supply, so every capacitor to vdd (the bias's 1 pF gate capacitor, the pump's compensation capacitor) was charged as if the supply were at 0 V and lifted its node by the supply at the first step. The review of the first loop, running bias and pump alone, saw the bias gate go to 1.03 V, above the supply. The bias, which had no start-up path, then needed over 100 ns to recover (the bias bench on that bias, see the note on the bias).

Fix: every whole-core run gives the supply and the logic levels their initial conditions (`decks.core`), and the bias has a start-up path (see the note on the bias). The short run at tt then corrected the offset from 43 ps to 13.5 ps with the bias line within 10 % of its operating point (`doc/runs/loop-split-tt.txt`, schematic). The short run now prints the bias line's range and fails the lock when it leaves that range.
