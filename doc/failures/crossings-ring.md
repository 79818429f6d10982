# Ring at the crossings: overlap and gain

With the 0.25 to 0.45 V window the ring bench missed band_overlap at ff models, 0.665 V and 125 C (6.76 %) and at ss models with fast passives (6.03 %), and kv_n_window at ff models with slow passives (138.35 MHz/V), while every row held at tt, ss and ff (`make crossings-ring`, records in `doc/runs/ring-crossings-window-0.25-0.45.txt`).

Cause: the bank adds equal capacitance steps, so the fractional step between neighbouring bands grows toward the top band, while each band spans a nearly fixed fraction of its frequency over the window. At both overlap crossings the least overlap is between bands 14 and 15 (at ff_hot_low an 8.1 % step against an 8.7 % span). The tail resistor sets the ring's current with the passive spread, so slow passives raise the gain and fast passives lower it, which moves both the span and Kv/N.

The 0.22 to 0.48 V window, adopted for relock, widens every span by 30 %. With it the overlap is 25.7 % at ff_hot_low and 25.1 % at ss_fast_rc, and Kv/N at ff_slow_rc is 105.8 to 118.1 MHz/V. Kv/N at ss_fast_rc now misses at the low side, 56.66 MHz/V against 65, because the window ends sit further out on the flat ends of the tuning curve (records in `doc/runs/crossings/`). That miss is listed under `corners` in the pending list. A bias that holds the ring's current against the passive spread, in place of the tail resistor, would remove the passives' share of both misses; it is not built.
