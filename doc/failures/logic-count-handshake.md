# Feedback count read in the middle of a window after standby

## What failed

In the standby case of the logic bench (Icarus, tt parameters) the lock flag did not return within 5000 cycles of leaving standby. The loop had settled and wide was low, but every 16-cycle count read 15.

## Cause

The first feedback counter answered each window by a toggle from the feedback domain, and the reference domain took a snapshot of the synchronized toggle when it opened the next window. The ring stopped in standby while a window was open, so the feedback domain finished that window only when the ring restarted. Its toggle arrived through the synchronizer in the same cycle as the next window opened, the snapshot missed it, and from then on every window read the count of the feedback domain while it was still counting.

## Fix

The feedback domain now answers with its synchronized copy of the gate, which the reference domain reads back through two flip-flops. A window opens only after that echo has dropped, and the count is read when the echo drops again after the gate has closed. A window that sees no echo within 16 cycles, or an echo that never drops, still reads zero. The standby case then locked again 172 cycles after leaving standby.
