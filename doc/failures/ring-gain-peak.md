# Ring gain peak in the middle of the window

## What failed

On the ring gated in standby, kv_n_window missed at tt (130.28 MHz/V) and ff (146.93 MHz/V). In every band in use the tuning curve peaked near 0.35 V at about 1.5 times its slope at the window ends, for example 1.011, 1.314, 1.563, 1.281 and 1.011 GHz/V at 0.22, 0.285, 0.35, 0.415 and 0.46 V in band 5 at tt (ring bench at 2b39a2e, `doc/runs/ring-window-gated.txt`). The largest slope at ff was 2.09 times the least at ss, against the 2.0 that the row allows, so no scaling of the gain could meet both ends.

## Cause

The frequency follows the current that the stages draw through the feet, at about 6.9 MHz per uA in band 5 at tt over the whole window, so the tuning curve has the shape of the tail's current against ctrl. That current was the tail resistor's, plus the control nmos's, less the lift's. The lift gave 2.9 uA per 20 mV at 0.22 V, fading to 0.2 uA at 0.46 V. The control nmos was below threshold at the low end (0.3 to 0.7 uA per 20 mV), reached about 4.1 uA per 20 mV between 0.36 and 0.42 V, and fell to 3.5 uA at 0.46 V. Where both devices conduct, near the middle, their sum was 5.5 uA per 20 mV against 3.6 and 3.7 uA at the ends (tail currents of band 5 at tt on 7deadd6, `doc/runs/ring-tail-design.txt`).

The high end fell because the control nmos had only the tail node across it. The stages hold the tail near 160 mV less 581 ohm times their current at tt, so it ran from 141 mV at 0.22 V down to 113 mV at 0.48 V, while the device's overdrive reached about 0.2 V. Above about 0.37 V the control nmos was in triode, its current followed the falling tail voltage, and its gain dropped. A longer or wider control device, a source resistor, a larger or degenerated lift and other tail resistors all kept the peak at 1.58 to 2.40 times the least slope at the worst corner (DC sweeps against a stand-in for the stages, `doc/runs/ring-tail-design.txt`), because every device with its drain on the tail and its gate on ctrl meets the same headroom.

## Fix

The control nmos (2 fins at 150 nm) now drives a pmos diode, so its drain sits at 0.34 to 0.53 V and it stays in saturation over the whole window, with a gain that keeps rising to the top. A 1:1 pmos mirror and a 4:15 nmos mirror bring its current to the tail. The 15-fin sink takes its 31 uA at 0.48 V from a gate of 0.33 V at tt, so it works at a small overdrive with 0.10 to 0.16 V across it over the corners (DC sweep against the stand-in, `doc/runs/ring-tail-design.txt`). The lift, now 5 fins at 80 nm, carries the low end as before. The tail resistor went from 2.8 to 2.4 kOhm to keep the stages' current at the window ends, and so the bands in use, where they were. A switch on en_on at the control device's source removes the branch's current in standby.

The ring bench gives 90.99 to 108.83 MHz/V at tt, 76.50 to 102.96 at ss and 102.61 to 122.75 at ff, and the peak in a band is at most 1.32 times its least slope (band 13 at ss) (commit e92cf91, `doc/runs/ring-window-mirror.txt`). The bands now span 4 to 6 % less over the window, because the old curve took part of its span from the peak over 130 MHz/V at ff, so window_use rose to 116.17, 105.55 and 100.18 % (attempt 6 in the attempts record of window_use).
