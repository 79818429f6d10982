# Hold droop: two benches, two answers

The pump bench and the model bench disagreed on the droop of the held node by up to a factor of three. In the CI run of c9df6bd the pump bench gave -0.54 and -2.08 V/s at tt against the model bench's 0.23 and -0.75 V/s, and at ff -0.84 and -3.20 against -0.61 and -3.02 V/s. Both took the current of a source holding the node from an operating point with shunts on the nodes.

Cause: the shunts, and at ss the held voltage. The pump bench kept the 1e11 ohm shunt of its other decks on every node and did not take back the current that the held node's own shunt draws (0.25 and 0.45 V/s on 10 pF). The shunts on the other nodes then move the keeper by a further 0.5 to 0.9 V/s at tt. A standby transient with the same 1e11 ohm shunt on every node reproduces the pump bench's figures (-0.53 and -2.09 V/s at 0.25 and 0.45 V at tt), and the same transient without a shunt gives 0.23 and -0.74 V/s, which the model bench's 1e15 ohm operating point matched (0.23 and -0.75 V/s). These figures are in the standby droop records of `make hold-compare` at tt, ss and ff. At ff the model bench needed 1e11 ohm for an operating point at all, so it carried the same error (-0.61 and -3.02 V/s against 0.05 and -1.85 V/s from the transient). At ss the benches also held the node at different voltages, 0.45 V in the pump bench and the bias's upper window end of 0.426 V in the model bench, and the leakage at 125 C rises steeply there (-3.9 V/s at 0.45 V, -1.7 V/s at 0.426 V).

Fix: `blocks.hold_leakage` now runs a standby transient of 200 us for each held voltage with no shunt, and takes the droop as the least-squares slope of the held node from 20 us on, times C1, as the current. The transient starts from the operating point found with the held node forced and a 1e11 ohm shunt on every node, because ff has no operating point without one. The nodes that the shunt disturbs settle within microseconds, and at tt a start from 1e11 ohm and one from 1e15 ohm gave the same droop. The pump bench and the model bench both call it at the bias's window ends, so they print the same figure. `make hold-compare` prints the old figures beside the new ones.
