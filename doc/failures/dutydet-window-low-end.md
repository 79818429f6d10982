# Window comparison at the new low end

## What failed

With the control window at 0.22 to 0.48 V the detector bench checks the window comparison with ctrl 20 mV either side of each end. In the CI run of 943da96 it stopped at tt and ff on the settings with ctrl at 0.20 V against vlo at 0.22 V, because the comparator did not resolve in either chop state ("did not resolve on setting 35" at tt, 34 at ff), so no detector figure was printed at those corners. At ss every detector row was met. The stopped CI run of 8131d23 (doc/runs/ci-8131d23-stopped.txt), whose detector bench still compared at 0.25 and 0.45 V, met every detector row at tt, ss and ff. The same stop was seen with doubled wire loads at tt and ff and at the ff crossing with slow passives.

## Cause

The window comparison went through the duty comparator, a strongarm with an nmos input pair, and with ctrl at 0.20 V and vlo at 0.22 V both gates sit about 80 mV under the pair's threshold. The kit's nmos_lvt has a threshold of 0.29 V at tt and ff (0.30 V at ss and -40 C, 0.28 V at ss and 125 C). One fin at 0.20 V of gate and half supply on its drain carries 0.17 uA at tt, 0.068 uA at ff and 0.023 uA at ss and -40 C, against 6.0, 7.2 and 3.7 uA at 0.35 V. At ss and 125 C it carries 0.44 uA, which is why ss resolved.

In the schematic at tt, 50 ps after the clock edge the drains had fallen only to 0.56 and 0.45 V (0.40 and 0.45 V with ctrl at 0.24 V), and the latch split after 137 ps. At the bench's reading, 250 ps after the edge, xm was still at 0.166 V and its drain at 0.161 V with the tail at 3 mV. The last part of the fall goes through the weaker input device with 0.22 V of gate drive and a few tens of millivolts across it, so the low side crawls toward ground and is not below 0.3 of the supply in time (0.214 V on setting 35 in the bench). At ff and -40 C the latch split 250 to 280 ps after the edge, after the reading. The review of the window change saw a decision at 0.209 V at ss and -40 C in the model bench's ramp, where the clock runs for 2 ns and the comparator has time to finish.

A pmos pair alone would fail the same way at the upper end, because vhi at 0.48 V leaves 0.185 V of gate drive at 0.665 V.

## Fix

The window ends are now compared by two small comparators of their own, so the duty comparator only ever compares a phase average against half supply:

- the low end by a pmos strongarm, whose pair has 0.45 to 0.52 V of gate drive with its gates near 0.2 V,
- the high end by an nmos strongarm like the duty comparator.

Both take ctrl, vlo and vhi on gates only, each through 20 kOhm into 25 fF, so the kickback is the same on both sides whatever drives those nodes and the averaging section is never connected to ctrl (review item RC-2). Each is clocked only while sel3 is high and sel0 selects its end, and its own decision latch feeds dec through a select on sel3 and sel0. They are not chopped. The window decisions resolved 30 to 50 ps after the clock edge at tt, ss, ff and the four crossings in scratch decks.

Two further faults came up on the way, each with its own change:

- Clock gating by nand stacks left a node between two off devices in some select states, and the operating point at -40 C failed. The selects are decoded by pass gates instead. Even then the larger deck failed its operating point at ff and -40 C without shunts on most settings, so the detector bench's decks now start with the 100 Gohm shunts that the other block benches carry.
- The decision latch loaded xp and xm unequally according to its previous state, which moved the trip by about 3 mV (failure note "Duty comparator remembers its previous decision").

The detector bench now meets every detector row at tt, ss and ff and at the four crossings (doc/runs/dutydet.txt, doc/runs/crossings/, and the attempt record "dutydet_window").
