# Ring fed from its headers alone: gain twice as steep at ff as at ss

## What failed

The first current-fed ring put the whole of the stages' current through the headers. The headers mirrored a pmos diode that carried a current rising with temperature (an nmos with its gate on a diode stack at about 0.37 V), a current falling with it (a long nmos with its gate at vdd) and the control current (the control nmos less the lift pmos), the feet went straight to vss and the latch pmos sat on the headers. The drift at 0.35 V came down to -45 to -942 ppm/C, but the bands spanned 6.5 to 10.4 % of their frequency over the window at ss against 15.7 to 20.5 % at ff. The gain at ff was 2.1 to 2.5 times the gain at ss in every sizing tried (header and diode sizes, smaller varactors), so kv_n_window could not hold at both, and window use at ss reached 92.7 % in band 15 because its span was small (design deck runs v1 to v7 in the ring drift design record, `doc/runs/ring-drift-choice.txt`).

## Cause

The headers work with 35 to 85 mV across them, so they are never good current sources and act partly as resistors set by their gate. Their gates sit below the zero-temperature point, so they grow stronger as they warm while the stage devices grow weaker. At ss (125 C, 0.665 V) the headers are strong against the stages, the head nodes sit near vdd and the ring follows its reference current by only about 0.34 % per %, against about 0.55 % at ff (-40 C). The control devices, near threshold, add to this: their transconductance against the reference current is higher when cold.

## Fix

The headers carry only the temperature current, and the control current stays on the tail, where it sets the falling edges as before. The tail's share of the gain changes in the other direction with the headers' strength, so the spans came to 8.6 to 10.7 % at tt, ss and ff (runs h1 to h10 of the same record) and kv_n_window is met at tt, ss and ff.
