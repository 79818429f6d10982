# Jitter budget attempts

The jitter estimate meets the specification's 4.0 ps, but the ring's share is over its 1.5 ps budget and the total is over the architecture's 1.9 ps. Each row is one estimate at tt, N = 16, from the schematic. Neither the ring nor the loop was changed in these attempts, so each only tests the reading of the figure.

| Attempt | Change | Ring stages and tail | Total | Run |
|---|---|---|---|---|
| 1 | Kicks of 0.5 fC, 32 phases | 2.15 ps | 2.30 ps | `make budget` (`doc/runs/budget-tt.txt`) |
| 2 | Kicks of 0.25 fC, to rule out a sensitivity read outside its linear range | 2.15 ps | 2.30 ps | `make budget-linearity` (`doc/runs/budget-linearity-tt.txt`) |
| 3 | Kicks into p3, to test that the other phases share p0's sensitivity | 2.19 ps | 2.34 ps | `make budget-symmetry` (`doc/runs/budget-symmetry-tt.txt`) |

A steady 2 uA into p0 in the same bench moves the ring's frequency by the amount the sensitivity's mean predicts (-4.65 MHz against -4.89 MHz in attempt 1), so the sign and the scale of the sensitivity are not in question. The ring's white noise sets the output near the 11.2 MHz loop bandwidth. Bringing its share to 1.5 ps needs a quieter ring or a wider loop, which the bandwidth row (5 to 15 MHz) and the phase margin row bound.
