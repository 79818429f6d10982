# div678 locked in a second loop

## Cause

div678 was a plain Johnson counter. At divide by 8 (next = !fb) the 16 states form two loops of eight, and in the second one fb falls three times in eight clocks. At divide by 6 (next = !q3) the states q1 q2 q3 = 010 and 101 form a loop of two, in which fb toggles on every clock. Divide by 7 (next = !(q3 & fb)) has a single loop. The flip-flops are dynamic, so a standby at 125 C or a runt clock edge when the ring stops can leave the counter in any state, and the loop would then lock at a wrong ratio.

## Fix

A correction term pulls next low in the states that start the second loops:

| Ratio | nsel1 nsel0 | next | correct |
|---|---|---|---|
| 8 | 1 0 | !fb & !correct | q3 & !q2 |
| 7 | 0 1 | !(q3 & fb) | 0 |
| 6 | 0 0 | !q3 & !correct | q2 & !q1 |

q1 is the first flip-flop and fb the last. correct is one OAI gate on the selects, q1, q2 and the qbar nodes of the second and third flip-flops, and it enters the existing feedback gate as one more pull-down and one more series pull-up. Neither term is high in a counting state whose next bit is 1, so the counting cycles are unchanged. rstb low clears every flip-flop to 0000, which is in the counting cycle at divide by 8 and enters it at the first clock at divide by 6 and 7.

The table gives, for every state (q1 q2 q3 fb), the next state at each ratio and the clocks until the state is in the counting cycle. It follows from the equations above.

| State | Next at 8 | Clocks | Next at 7 | Clocks | Next at 6 | Clocks |
|---|---|---|---|---|---|---|
| 0000 | 1000 | 0 | 1000 | 1 | 1000 | 1 |
| 1000 | 1100 | 0 | 1100 | 0 | 1100 | 0 |
| 0100 | 1010 | 4 | 1010 | 3 | 0010 | 2 |
| 1100 | 1110 | 0 | 1110 | 0 | 1110 | 0 |
| 0010 | 0001 | 1 | 1001 | 2 | 0001 | 1 |
| 1010 | 0101 | 3 | 1101 | 2 | 0101 | 3 |
| 0110 | 1011 | 4 | 1011 | 5 | 0011 | 1 |
| 1110 | 1111 | 0 | 1111 | 0 | 0111 | 0 |
| 0001 | 0000 | 0 | 1000 | 0 | 1000 | 0 |
| 1001 | 0100 | 5 | 1100 | 1 | 1100 | 1 |
| 0101 | 0010 | 2 | 1010 | 3 | 0010 | 2 |
| 1101 | 0110 | 5 | 1110 | 1 | 1110 | 1 |
| 0011 | 0001 | 0 | 0001 | 0 | 0001 | 0 |
| 1011 | 0101 | 3 | 0101 | 4 | 0101 | 3 |
| 0111 | 0011 | 0 | 0011 | 0 | 0011 | 0 |
| 1111 | 0111 | 0 | 0111 | 0 | 0111 | 1 |

The counting cycles are 0000 1000 1100 1110 1111 0111 0011 0001 at divide by 8, the same without 0000 at divide by 7, and 1000 1100 1110 0111 0011 0001 at divide by 6 (fb follows q3 there). Without the correction, 8 of the 16 starts at divide by 8 and 4 at divide by 6 never count right, 12 in all.

The div678 bench starts the transistor divider from each state at each ratio behind div2 at 4 GHz. `make div678-plain` runs it on a copy without the correction term, which must miss the row.
