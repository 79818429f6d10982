# Window check during the settling after a band step

## What failed

With the ring's control device behind its mirrors (commit e92cf91), the model bench's drift case standby_cold_to_hot at ss ends with the sequencer in FAIL and no lock. N = 16 is locked in band 12 at -40 C, the ring is carried to 125 C in standby, and after standby is left the window check steps the band to 15, where it stops with cal_fail. The same case passed on the ring before the change, with three steps and lock 5.992 us after standby was left. The case is one of the model bench's drift figures and no row judges it. The relock row (20 C in standby) is met at ss in the same run (0.912 us).

## Cause

After the step from band 14 to band 15 the sequencer left CLOSE two cycles later, because the lock flag from band 14 was still high, and the window check then ran while ctrl was still falling from 0.57 V toward its settled 0.39 V. With the new ring ctrl stood at 0.5706 V when the check began and the check found it above the window (0.4546 V at ss), so the sequencer saw band 15 as too slow and, having no band above it, failed. Before the change ctrl stood at 0.5525 V at the same point and the check found it inside, so the case passed by the timing of the same race (`doc/runs/drift-standby-ss-trace.txt`). Band 15 at 125 C holds 4.0 GHz at about 0.395 V in both rings, and the loop settled there in both.

## Fix

The sequencer no longer takes the lock flag in the relock cycle after a step (rtl/sequencer.sv, state CLOSE), so it waits in CLOSE until the new band locks or its timer runs out. The step bench (tb/step_tb.sv, tests/test_step_bench.py) steps the band eight times with a lock detector that takes 20 cycles and finds CLOSE held for 23 cycles after each step, and 1 cycle with the planted tests/cases/close-stale-lock.patch. With the fix the model bench at ss ends the standby cold-to-hot case locked after 3 band steps, 6.192 us after standby is left, with relock 0.912 us and every other drift case locked (signoff sim of the model bench at ss, commit b4ea101, 2026-12-23, model, doc/runs/drift-standby-ss-fixed.txt), and the logic bench meets logic_bench, logic_cases (44) and logic_reset.
