# Phase margin at the fast-passive crossings

## What failed

The model bench missed phase_margin at two crossings with the 6.8 kOhm zero resistor and 10 pF C1: 43.31 deg at ss_fast_rc (ss models, 0.665 V, 125 C, rscale and cscale 0.8) and 49.03 deg at ff_hot_low (ff models, 0.665 V, 125 C, both 0.8), in each case at N = 12 and the upper window end, where the ring's gain is least. Both met bandwidth (5.918 and 7.475 MHz). The records are in `doc/runs/model-zero-before.txt`.

## Cause

The pump current is set by the bias resistor, which has the same spread as the filter resistor, so Ip·R and with it the crossover stay where they are when the passives move. The zero 1/(2·pi·R·C1) does not stay, because R and C1 both fall by 20 % and their product by 36 %. At ss_fast_rc the least gain (60 MHz/V at N = 12) put the crossover only 1.06 times above the zero, where the zero gives little phase. The corners tt, ss and ff hide this, because ss pairs the least gain with slow passives (rscale 1.2) and ff pairs fast passives with the highest gain.

## Fix

The zero was moved down by R alone, from 6.8 to 8.2 kOhm with C1 kept at 10 pF, and C2 was halved to 0.25 pF, which moves the pole of R and C2 up. With the least gain at ss_fast_rc the crossover now lies 1.42 times above the zero. The zero could not go lower. The relock at ss (slow passives, 125 C) is set by the slowest closed-loop pole, which lies near 1/(R·C1), and with 7.8 kOhm and 13 pF it took 1.056 us against the row's 1 us. A larger R with C1 at 10 pF raises the bandwidth, which reaches 14.31 MHz at ff_slow_rc (ff models at -40 C with slow passives and the highest gain) with 8.2 kOhm. The attempts and their figures are in the phase_margin attempts.
