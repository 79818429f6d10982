# Model bench: comparator ramp too short

With the control node ramped 3 mV either side of `vlo` over 15 reference cycles each way, the duty comparator read low over the whole rising ramp, turned high only after the ramp had turned, and stayed high to the end, so the bench failed on a decision that was not low at both ends. The averaging sections lag the ramp by about 25 ns at tt, 2.5 mV at 0.1 mV/ns, and the ramp turned before the filtered input reached the trip. The ramp now spans 10 mV either side at 0.2 mV/ns, which covers the lag at ss (about 1.44 times tt) with room for the offset.

At ff the same run then stopped at 16 ps with a step too small. The clock was started at half supply with its steepest slope at the operating point, so the comparator started from its balance point. The clock now starts high and first falls a quarter period into the run.

The ff run with the clock started high then stopped at 187 ns on a clock edge, with a control ramp 47 uV off the one that had run to its end in a scratch deck, so the 5 ps step is marginal there. The ramp is now run again with a 2 ps largest step whenever the 5 ps run stops short, and each attempt keeps its own log.
