# Model bench: pump currents from one swept transient

The first pump measurement stepped the forced control node through the window in one transient, with 60 ns of idle before an UP and a DN pulse of 2 ns at each voltage. It stopped with "Timestep too small ... trouble with node xbias.en_b" on the rising edge of a DN pulse (205 ns with a 10 ps largest step, and again at 97.5 ns with 20 ns of idle), ran to its end only with a 2 ps step (250 s), and gave an UP current that rose from 48 to 58 uA within the pulse.

Two causes were found. The logic sources drove 1 fF through 500 Ohm, a node far faster than the time step, and tanh edges between steps of 10 ps or more then stopped the run (the same stop met the loop bench at its reference input). The pulses were also taken before the pump had reached its operating point, because the replica amplifier moves the dummy node by only about 0.15 mV/ns after a step of the control voltage, so the dummy was still 150 mV below the control node 3 ns after a step, and a 2 ns pulse moves the dummy another 25 mV.

Fix: each voltage gets its own short transient from the operating point (an alter loop in one ngspice run), with 0.5 ns pulses and a 5 ps largest step, and the logic sources carry 10 fF of wire. Five voltages now take about 5 s.
