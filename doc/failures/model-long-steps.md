# Model bench: tanh edges stop runs with long steps

The preset settling run (5 us) stopped at 1.64 ns with a step too small when its largest step was 0.5 ns, at the tanh edge of the preset line, and the comparator ramp stopped at 108 ns with a 10 ps largest step on a clock edge. With a 20 ps step the preset run reached its end but took 292 s.

Cause: a tanh edge sets no breakpoint, so a long step can land across it, and the BSIM-CMG devices then do not converge at any smaller step, as the loop bench found at its reference input.

Fix: the preset line steps with a pwl edge of 20 ps, whose breakpoint makes ngspice shorten the step, and the run keeps its 0.5 ns largest step (about 11 s). The comparator ramp, which needs the clock's tanh edges, keeps a 5 ps step.
