# Lock lost across the temperature range

## What failed

The model bench's drift cases calibrate and lock at N = 16 at one end of the temperature range and carry the loop to the other end in 200 us. At tt the running loop lost lock at 23.6 C on the way up from -40 C, with ctrl at 0.653 V, and at 3.8 C on the way down from 125 C, with ctrl at 0.089 V. It did not lock again, and no band step was made. With the same drift during standby the window check after standby stepped the band four times (8 to 12) and three times (12 to 9), and the lock flag rose 26.6 us and 18.1 us after standby was left (doc/runs/model-tt.txt, model with schematic block parameters). The ss and ff runs fail the same way: the running loop lost lock at 24.5 C and 44.9 C (ss) and at 74.9 C and 38.9 C (ff), and after standby the band steps took 18.0 to 26.9 us (doc/runs/model-ss.txt, model-ff.txt, and the table in the loop model reference, Results).

## Cause

At fixed control voltage and band the tt ring runs 20 % slower at 125 C than at -40 C (-1737 ppm per C from -40 to 25 C and -1107 ppm per C from 25 to 125 C, band 10 at vmid). One band spans about 8 % over the window, and the pump's compliance (0.187 to 0.603 V) gives the loop only a few percent more. A running loop therefore runs out of control range after 40 to 120 C of drift.

The logic steps the band only after closing the loop and after standby. In the run state nothing checks the window, so the loop stays in its band after ctrl has left the window and the lock flag has fallen. After standby every band step is followed by a close that waits for lock, and a band that cannot reach the target never locks, so each step but the last costs the whole lock timeout of 2048 cycles (8.2 us).

## Fix

The sequencer repeats the window check every 256 cycles in the run state, and a check that finds ctrl outside steps the band, so the band steps while the loop is still locked near the window end. A close after a band step or a standby waits 512 cycles at most before its check instead of the whole lock timeout. With this, the running drift cases step 3 or 4 bands each way at tt, ss and ff, each relock within 0.51 us, and end locked with ctrl inside the window (`doc/runs/drift-running.txt`, model). In standby the same drift now costs 5.8 to 8.3 us after leaving it, from 18 to 27 us. The logic bench's `drift_up` and `drift_down` cases fail on a sequencer without the running check.
