# Latch pmos on the headers drew 46.7 uA in standby

## What failed

With the latch pmos moved from vdd to their pair's header (commit 6878f55), the standby bench at tt gave ring_ua = 46.697 against the 5 uA of standby_ring.

## Cause

In standby p0 to p3 are held low and p4 to p7 high. Stage 1's output is p0 and its input is p3, so its pmos is on and joins head1 to the low p0. The latch pmos on p4 has its gate on p0, so it is on too, and with its source on head1 it joined the high p4 to head1. The hold pmos on p4 then fed the hold nmos on p0 through both. With the latches on vdd, head1 meets only stage pmos, and no path joins a high node to a low one.

## Fix

The latches are back on the rails (commit e2ffcc9), and the standby bench gives ring_ua = 0.0534 uA at tt. In the design deck the ring with its latches on the rails drifts as much as with them on the headers (-423, -289 and -418 ppm/C at tt, ss and ff against -378, -247 and -432), and its spans grew from about 10.0 to 10.4 to 11.3 % (runs hd108 and lrail of the ring drift design record, `doc/runs/ring-drift-choice.txt`).
