# Loop restarting out of phase at standby exit

## What failed

At standby exit the divider's first fb fall came about one reference period after `rstb` rose, near a reference rising edge, while the detector compares the falling edges of ref and fb (`analog/pfd.sp`). The loop therefore restarted about half a reference period out of phase. The model hid it, because it kept fb at its stopped level and restarted in phase. Made to restart as the netlist does, the model's relock case took 0.800 us instead of 0.704 us with the nominal parameters, 0.808 instead of 0.864 us at ss and 0.752 instead of 0.712 us at ff (design review, review of the corners, RC-1; logic bench in Icarus, model).

## Cause

`rstb` was combinational from flip-flops on the reference rising edge, two cycles after `ring_en`. `rstb` clears div678 with every stage low, and from that state it counts to its first fb fall in about N tap periods (the eighth div2 rise at divide by 8, seven state changes at divide by 6 and eight at divide by 7, where the cleared state lies outside the counting cycle). The first fall then lands one reference period after the release, on the edge that the detector does not compare.

## Fix

The sequencer keeps its state on the rising edge, and two flip-flops on the falling edge start the ring, div2 and the divider's release half a cycle later (`rtl/sequencer.sv`). `ring_en` and `div_en` rise half a cycle after the wake, `rstb` two cycles after them, and all three still fall on the rising edge that raises `hold`. The ring starts on a falling edge too, so at N = 14, where half a reference period is not a whole number of div2 periods, the div2 edges keep the same phase to the falling edges as at N = 12 and 16.

The div678 bench measures the result as `restart_error_ps`, the first fb fall after `rstb` less the next reference falling edge, with `ring_en` and `rstb` placed as the logic's own wake gives them in Icarus (`tb/wake_tb.sv`) and the tap, high while the ring is held, falling first 25 ps after `ring_en`, as the held ring's p0 rises 21 to 24 ps after its enable in the restart bench. At N = 12 and 14 the cleared state lies outside the counting cycle, and the fall comes late by the ring's start, div2's half period and the clock-to-output delays. At N = 16 it lies in the cycle, one count short, and the fall comes a div2 period (500 ps) less those delays early. At tt it is +263.0, +239.2 and -277.3 ps at N = 12, 14 and 16 (`doc/runs/div678-restart.txt` for every corner), against 10 % of a reference period (400 ps). A copy that releases `rstb` on the rising edge again (`tests/cases/divider-release-rising.patch`, `make divider-release-rising`) misses the row.

The model now clears fb while `rstb` is low and places its first fb rise and fall after the release at the delays that the div678 bench measures at the model's corner (`restart_rise_N`, `restart_fall_N` of the parameter file, taken in oscillator periods). The model bench runs the same restart runs beside its block runs.
