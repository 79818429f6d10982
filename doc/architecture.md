# Architecture

## Loop

The reference (250 MHz) and the divided oscillator output meet in a three-state phase-frequency detector that acts on falling edges. UP is asserted while the reference edge leads. UP and DN steer a 50 uA pump into the filter, a series R (6.8 kOhm) and C1 (10 pF) with C2 (0.5 pF) in shunt at the control node ctrl. A higher control voltage gives a higher frequency. The oscillator is a four-stage pseudo-differential ring with cross-coupled latches whose eight nodes are the eight phases. A tap buffer on p0 drives a divide-by-2 and a divide-by-6, 7 or 8 counter, so N is 12, 14 or 16 for 3.0, 3.5 or 4.0 GHz.

The pump current is set by an ideal resistor of the same kind as the filter's, so the product Ip·R does not follow the passive spread. The loop gain is set by the band plan. Sixteen bands overlap by more than a quarter of a band's span over the control window of 0.22 to 0.48 V. With bands this far apart the band search can leave the settled voltage about 60 mV from the middle, and a 20 C drift of the oscillator must still fit in the rest of the window. The ring bench judges this as the window use, half the largest band step plus the 20 C drift against half the band's span over the window, which must stay under 80 %. The ring's headers carry a current that rises with temperature, so the drift at the window middle is held to -414 to -461 ppm/C, and the window use is 63.99 % at tt, 67.91 % at ss and 57.64 % at ff (ring bench at e2ffcc9, 2026-12-23). The oscillator gain referred to the divider output, Kv/N, must lie between 65 and 130 MHz/V at every one of five 20 mV slopes across the window (0.22, 0.285, 0.35, 0.415 and 0.46 V) in every band in use. The ring's control device reaches the tail through two current mirrors, so that it stays in saturation up to the top of the window, and the tail's resistance is a transistor, so the passive spread does not move the gain. Kv/N runs from 84.79 to 112.20 MHz/V at tt, 82.66 to 120.60 at ss and 87.05 to 122.76 at ff (schematic, ring bench at e2ffcc9, 2026-12-23). Over the corners, N = 12, 14 and 16 and the gain at the window ends and at 0.29, 0.35 and 0.41 V, the sampled loop's bandwidth runs from 5.64 MHz (ss) to 11.76 MHz (ff), with a phase margin of at least 54.59 degrees (model, model bench at tt, ss and ff, commit e92cf91, 2026-12-23).

## Standby

Standby opens the hold switch in series with C1 and stops the ring, while the band and trim codes are kept. With `ring_en` low the headers' gate is pulled to vdd, so each pair of ring stages is cut from vdd by its own header and from the tail by its own foot, the header bias and the lift and control currents are switched off, and holds that agree with the latches set p0 to p3 low and p4 to p7 high, so the stopped ring has no static path. It does not use the pump enable. The pump's replica amplifier then drives the pump output, on the control side of the hold switch, to the voltage held on C1, so the open switch sees almost no voltage and C1 loses only junction and gate leakage. Leaving standby is a short re-acquisition rather than a new calibration. The divider reset is held low while the ring is stopped.

The pump enable only steers. With `en` low both currents flow into the dummy branch, and the bias, the replica amplifier and the keeper keep running, so the first pulses after the loop closes are balanced. The preset connects ctrl to vmid and, through a second switch, C1 directly, because the hold switch has little gate drive on a discharged filter. A follower of its own drives vmid, so the bias divider that sets the window ends is not loaded by the filter. The divide-by-6 and divide-by-8 counts correct themselves from any state within a few cycles.

The duty detector compares ctrl with the window ends in two comparators of its own, because near 0.2 V the nmos pair of the duty comparator has too little gate drive to decide within the clock phase. The low end uses a pmos pair and the high end an nmos pair. ctrl, vlo and vhi reach only their gates, through 20 kOhm into 25 fF, and each comparator is clocked only while its end is selected, so nothing switches on ctrl outside the window check. The window comparators are not chopped.

## Blocks

| Block | Ports | Function |
|---|---|---|
| pfd | ref fb up upb dn dnb wide vdd vss | three-state detector on falling edges, reset delay 30 to 60 ps, `wide` high for one reference cycle after a pulse longer than about 100 ps |
| cp | up upb dn dnb en hold ibias out held vdd vss | current-steering pump, replica amplifier holding the dummy node at `out`, keeper in standby |
| lpf | ctrl held hold preset vmid vss | R and C1 with the hold switch, C2, preset switches from `vmid` to ctrl and to C1 |
| ring | ctrl band0..band3 en p0..p7 tap vdd vss | four stages, crossed return, 4-bit band bank, `en` low gates every stage and holds p0 to p3 low and p4 to p7 high, identical tap buffers on all phases |
| div2 | clk en q qb vdd vss | true single-phase clock divide-by-2 |
| div678 | clk nsel0 nsel1 rstb fb vdd vss | divide by 6, 7 or 8 for nsel = 00, 01, 10, self-correcting at 6 and 8 |
| bias | en ibias vmid vlo vhi vdd vss | pump bias from one resistor with a start-up path, window ends, and the preset voltage through a follower |
| outbuf | in trim0..trim4 out vdd vss | phase output buffer into 20 fF, duty trimmed by switched loads, code 16 the middle |
| dutydet | in0..in7 ctrl vlo vhi sel0..sel3 chop clk dec vdd vss | selected output averaged against half the supply into a chopped clocked comparator; with sel3 high, ctrl against the window end that sel0 picks, in a comparator of that end's own |

`analog/pll_core.sp` joins the blocks. Each block is a hand-written subcircuit with the reason for each size beside the device, a wire capacitance `{cwire}` on every local net, and every ideal resistor and capacitor scaled by `{rscale}` or `{cscale}`. Positions whose matching sets a figure (ring stages, output buffers, comparator input pair, pump mirrors) are built of separate parallel devices, because the threshold mismatch of 12 mV sigma applies to each device whatever its size.

## Logic

The logic, clocked from the reference, presets the control node, searches the band with 256-cycle counts, closes the loop, waits for lock, checks the control voltage against the window and trims the eight duty cycles in turn. It is described in the logic reference (Logic).
