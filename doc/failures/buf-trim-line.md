# Output buffer trim step set by the trim driver

## What failed

With the trim pins driven straight through 1 kOhm, the duty range at tt and 4 GHz was 12 % when one 1 kOhm line served all 32 buffers of the deck and 7.8 % when each buffer had its own, and the step varied from 0.23 % to 0.47 %. Code 16 moved by 0.5 % between the two decks.

## Cause

An on switch couples n2 into its gate through its channel, so the gate line bounced with every edge by an amount that depended on the driver impedance and on how many buffers shared the line.

## Fix

Each bit now reaches its switch gates through 10 kOhm onto a local cap of 1.25 fF per fin, so the gates hold still whatever drives the pins. This cost range (7.2 % at the old cap sizes), so the caps were raised to 0.35 fF per unit on the nmos side and 0.7 fF on the pmos side.
