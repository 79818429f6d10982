# Short transistor run showed no correction

In the short run at tt the whole loop on transistors started with the feedback 41 ps late and 0.075 % slow. Over ten reference cycles the offset grew by 3 ps a cycle, exactly the frequency error, and the control node rose by 0.1 mV where the pump should have added about 0.24 mV a cycle and a proportional step of several picoseconds a cycle. The pump path therefore did not act in the whole-core deck, although the same detector, pump, filter and bias locked the behavioural loop. The cause is not found yet. The pump starts from initial conditions taken from its own operating point in this deck, because the whole core has none, and the next run to make is the first two cycles with the detector outputs and the pump's source and sink nodes saved.
