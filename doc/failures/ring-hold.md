# Ring hold on en low

## What failed

The first hold put a 2-fin nmos on p0 and a 2-fin pmos on p4, both l=20n. With en low the operating point settled with p0 at 0.50 V and p4 at 0.24 V at tt, so stage 1 was not held and release could not be relied on to start the differential mode.

## Cause

A four-stage ring with crossed return has no static state without a conflict. In the held state the stage 1 pull-up on p0 (ten 1-fin pmos at 40 nm, gate p3 low) drives against the hold, and the stage 1 pull-down on p4 does the same through the tail. Two fins cannot win against ten. A second try opened the tail with en low and pulled it up, so that no stage nmos could pull down. It failed too: with the tail at vdd the stage nmos with a high gate conducted from the tail into the low phases, and the operating point came out with p1 at 0.50 V.

## Fix

The tail stays as it is. p0 is held by a 12-fin nmos and p4 by an 8-fin pmos (the stage nmos on p4 is weak behind the tail resistor). Every other phase carries the same two devices with their gates off, so all eight phases see the same load. At tt the held operating point is p0 at 0.07 V and p4 at 0.54 V, with p1 to p3 low and p5 to p7 high, which is the state the ring passes through in its differential mode.
