# Duty comparator remembers its previous decision

## What failed

With the window comparators added and the decision latch moved behind an output select, the detector bench at tt met every row but printed residual_mv = 3.000, with trips 2.87 and 3.12 mV below half supply in the two chop states, against 0.125 mV before. A sweep of in0 in 1 mV steps showed the trip at -2.5 mV with the decision latch starting high and at +3.5 mV with it starting low, in both chop states. The comparator as it was before the change did the same: at tt with in0 exactly at half supply it decided whichever way its latch had started, and its decisions were not monotonic from -1 to +3 mV, so the bench's figure there depended on which state the operating point gave the latch.

## Cause

xp and xm drove the nand latch's inputs directly, through the output swap. The gate capacitance those inputs present depends on whether the latch's outputs are high or low, so while xp and xm fall together early in the decision the side facing the heavier load falls more slowly, and the comparator leans toward its previous decision by about 3 mV. In the bench every setting starts from an operating point, where the latch's state is whatever the solver finds, so the lean shows as an offset that changes from deck to deck. In the chip it is hysteresis in the duty search.

## Fix

xp and xm each drive a 1-fin inverter, which is in the same state on both sides when a decision begins, and the swap and a nor latch follow. The window comparators' latches sit behind inverters in the same way. With it, the trip at tt moved by no more than one 1 mV step whichever state the latch started in, and the bench printed trips of 0.13 mV in both chop states at tt.
