# Loop bench: time step too small at the reference input

The settling run stopped within the first nanosecond with "Timestep too small ... trouble with node ref" whenever the largest step was 10 or 20 ps. Two causes were found. The reference source drove the detector's input gate through 1 kOhm with no wire capacitance, a node with a time constant far below a femtosecond. With that fixed by a 1 fF wire on the bench's reference net, the same stop remained with the detector alone, and went away with a largest step of 5 ps. The BSIM-CMG devices do not recover from a 20 ps step that lands on a switching edge.

Fix: every loop run limits the step to 5 ps (1 ps where the ring runs), and the bench's reference net carries 1 fF. The detector now powers up with the supply ramp and the pump held off through the first pair of edges, so its start-up state cannot pump the filter.

With the reference's 10 fF wire and pad of decks.reference the settling run still stops at 10 and 20 ps: at 0.933 ns and 0.906 ns at tt, on the same node (the CI run's settling deck of b3ee7e5 with only its largest step changed, 2026-12-22). The settling run therefore keeps its 5 ps step.
