# Ring standby fight

## What failed

With en low and ctrl held at 0.35 V the ring alone drew 405 uA at tt, 263 uA at ss and 639 uA at ff in an operating point of the ring subcircuit. The 12-fin hold held p0 at 74 mV against the ten pull-up fins of stage 1, and p4 sat at 0.53 V, so the stages that p4 drives conducted from rail to rail. That is about a third of the running core's supply current, in the state that is meant to stop the ring.

## Cause

The held state cannot be free of conflict while every stage stays powered. Write x0 to x3 for p0 to p3, with the latches making p4 to p7 their complements. The pull-ups of the four stage pairs alone require x1 = x0, x2 = x1, x3 = x2 and x0 = not x3, because the crossed return adds one inversion, and the pull-downs give the same contradiction. In every state some stage pulls up a node that another device holds low, and some stage pulls down a node that is held high. With p0 to p3 low and p4 to p7 high the conflict sits in stage 1: its pmos on p0 (gate p3 low) and its nmos on p4 (gate p7 high). Opening the tail alone does not help, because the shared tail joins the output of every stage whose input is high, which puts p4 on the same node as p1, p2 and p3.

## Fix

Each stage pair (stage k and stage k+4) now has its own pmos header from vdd, gated by en_b, and its own nmos foot to the shared tail, gated by en_on, and the lift pmos reaches the tail through a switch gated by en_on. Every phase carries an active hold that agrees with the latches, an nmos on p0 to p3 and a pmos on p4 to p7, with a dummy of the other type for equal load. With en low no stage can conduct to a rail or to the tail, and the holds fight nothing. Each header and foot is pulled toward the held level by an on stage device of its own pair, and the tail sits at vss through rtail. Only the pair of stage 1 keeps a header and a foot away from their rails (head1 at 0.11 V and foot1 at 0.61 V at tt), and these are set by leakage alone.

| Corner | Ring alone, former hold (uA) | Ring alone, gated (uA) | Ring share in the standby bench (uA) |
|---|---|---|---|
| tt | 405 | 0.066 | 0.0656 |
| ss | 263 | 1.87 | 1.859 |
| ff | 639 | 0.036 | 0.0214 |

The first two columns come from the operating point of the ring subcircuit alone (en and all band bits held, ctrl at 0.35 V), run on the schematic on 2026-12-22 at ada12f0 and at 4b86ab5. The last column comes from the standby bench (`doc/runs/standby.txt`). At ss the remainder is the leakage of the 200-fin header and 80-fin foot of stage 1 at 125 C.

The headers and feet are wide because any series resistance costs frequency at 0.7 V. With 16-fin headers and feet the ring lost 21 % of its top band at tt, and 100-fin headers and feet still lost 2.5 % at the top and 4.3 % at the bottom. Feet wider than 80 fins load the tail and slow the lowest band instead. The chosen 200-fin headers and 80-fin feet, with the holds cut from 12 and 8 fins to 4, leave fmin and fmax 2.5 % and 1.6 % below the ungated ring at tt (`doc/runs/ring-gating.txt`). With en dropped at six instants 30 ps apart while the ring ran, the phases settled in the held state every time at tt, ss and ff, so the 4-fin holds flip the 4-fin latches (`signoff sim benches/design/ring_standby_entry.toml entry`, `doc/runs/ring-standby-entry.txt`).
