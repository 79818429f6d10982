# Window comparison at the new low end

With the control window at 0.22 to 0.48 V the detector bench checks the window comparison with ctrl 20 mV either side of each end. In the CI run of 943da96 it stopped at tt and ff on the settings with ctrl at 0.20 V against vlo at 0.22 V: the comparator did not resolve in either chop state ("did not resolve on setting 35" at tt, 34 at ff), so no detector figure was printed at those corners. At ss every detector row was met. The stopped CI run of 8131d23 (doc/runs/ci-8131d23-stopped.txt), whose detector bench still compared at 0.25 and 0.45 V, met every detector row at tt, ss and ff. The same stop was seen with doubled wire loads at tt and ff and at the ff crossing with slow passives.

Cause, as far as it is known: the comparator's input pair is nmos, and with both inputs near 0.2 V at 25 C and -40 C its overdrive is too small to resolve within the clock phase. At ss (125 C) the thresholds are lower and it resolves. The review of the window change found the comparator resolving at 0.209 V at ss and -40 C with the model bench's ramp, which drives the inputs differently; the two cases have not been compared.

Fix, not made: either keep vlo at 0.25 V and raise only vhi (the review's RW-3 divider keeps vlo at 0.22 V and would need the same check), or give the window comparison an input pair that works near 0.2 V (a pmos pair, or a level shift of both inputs). The logic's window check depends on this comparison after closing and after standby, so until it is mended the window check below 0.25 V is not shown to work at tt and ff.
