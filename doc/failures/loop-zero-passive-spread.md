# Phase margin at the fast-passive crossings

## What failed

The model bench missed phase_margin at two crossings with the 6.8 kOhm zero resistor and 10 pF C1: 43.31 deg at ss_fast_rc (ss models, 0.665 V, 125 C, rscale and cscale 0.8) and 49.03 deg at ff_hot_low (ff models, 0.665 V, 125 C, both 0.8), in each case at N = 12 and the upper window end, where the ring's gain is least. Both met bandwidth (5.918 and 7.475 MHz). The records are in `doc/runs/model-zero-before.txt`.

## Cause

The pump current is set by the bias resistor, which has the same spread as the filter resistor, so Ip·R and with it the crossover stay where they are when the passives move. The zero 1/(2·pi·R·C1) does not stay, because R and C1 both fall by 20 % and their product by 36 %. At ss_fast_rc the least gain (60 MHz/V at N = 12) put the crossover only 1.06 times above the zero, where the zero gives little phase. The corners tt, ss and ff hide this, because ss pairs the least gain with slow passives (rscale 1.2) and ff pairs fast passives with the highest gain.

## Fix

The zero was moved down, R from 6.8 to 7.8 kOhm and C1 from 10 to 13 pF (C2 stays 0.5 pF), which puts the crossover 1.6 times above the zero at ss_fast_rc with the least gain. A larger C1 alone would have lowered the bandwidth at ss below 5 MHz, and a larger R alone would have raised it above 15 MHz at ff_slow_rc (ff models at -40 C with slow passives and the highest gain, 12.28 MHz before the change). The choice and its figures are in the phase_margin attempts.
