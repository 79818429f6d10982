# Ring started late behind its header bias at ss and -40 C

## What failed

On the ring whose headers mirror a bias current (commit 783cdc4), the ring bench stopped at ss_cold with "a band's span is not positive". Band 0 read 3.074 GHz at 0.22 V and 2.328 GHz at 0.48 V. After the kick below, the same crossing ran, but the 20 mV slopes at 0.22 V came out at 3.96 to 4.80 GHz/V against about 1.1 GHz/V at 0.285 V (kv_n_window 330.29 MHz/V).

## Cause

In standby the headers' gate (pbias) is held at vdd. When en rises it has to fall to about 0.36 V through the bias currents alone, across the gates of 480 fins, and at ss and -40 C those currents are smallest. The first rise of p0 came 0.26 ns after en and the last phase 0.66 ns after it, so the bench's first segment, which starts 0.24 ns after en, saw a ring that had not yet started. The slope runs start without an operating point with en already high, and there pbias settled within about 0.6 ns, so the first point at 0.22 V read 2 % low and the slope to 0.24 V read high.

## Fix

A kick capacitor (a 72-fin pmos) is held at 0 V in standby and joined to pbias by an nmos on en_on, so pbias falls to about 0.36 V by charge sharing as soon as en rises. The ring bench's first segment now waits 0.4 ns longer for the bias, in every run. With both, ss_cold runs to its end, p0 first rises 0.109 ns after en (restart_ns) and the slopes at 0.22 V are 1.16 to 1.47 GHz/V in the bands in use (commit e2ffcc9, `doc/runs/ring-window-current-fed.txt`).
