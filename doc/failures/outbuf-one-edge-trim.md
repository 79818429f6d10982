# One-edge trim of the output buffer

## What failed

Design review finding RC-3 asks for a trim that moves the falling edge of each output only. The first ways tried on the way to it either moved the rising edge as well or could not reach below half duty at code 31. The runs were the outbuf bench on variant netlists under build/ (working tree on commit 2c14ea8, 2026-12-21, schematic, tt, ss and ff).

## Cause

A switched cap loads both edges of its node. A pmos-switched cap is at vdd when its node falls and loads that edge fully, but in the low half it is pulled down only to about a pmos threshold, so it also loads the rising edge above that level. At ss, with the trim bank of the former design reduced to its pmos branch, the rising edge of out moved by 15.5 ps over the codes against 27.4 ps for the falling edge, and the duty rose from code 0 to code 8 instead of falling. The nmos-switched branch does the same with the edges swapped.

Taking the falling edge from a second, delayed copy of the signal (n4, with the bank) through a nor with the direct copy (n2) keeps the bank off the rising edge only if n4 cannot start the rising edge. A full nor lets the earlier of the two rising inputs pull n3 down. With the bank's switches off, n4 rose first, so the rising edge came from n4 and code 31 stayed above 50 % whatever the sizes of the direct driver.

The binary weights of the bank include the 0.15 fF of wire on each cap node, which cscale does not scale. With a 0.24 fF LSB in an early sizing, bit 0 weighed 0.6 of bit 1 in place of half, and the steps where bit 0 alone changes were 0.37 to 0.49 % at tt against 0.20 to 0.40 % for the others.

## Fix

The nor has no n4 pull-down, so n3 falls on n2 alone and the rising edge does not see the code. n3 is then held low by its own charge between the fall of n2 and the later fall of n4. The delay driver has a 5-fin pull-up to recharge the bank in the high half, and each cap is its weight less the wire. The drivers share the six nmos and six pmos fins that the former trim driver put on n1. Over the codes the rising edge of out moves by at most 0.62 ps at tt, 1.71 ps at ss and 0.55 ps at ff (attempt record "outbuf_step and outbuf_bottom").
