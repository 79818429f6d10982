# Pump matching under mismatch at ff

The first mismatch case of the pump bench (`make blocks BLOCK=pump MISMATCH=1`, 20 seeds of 12 mV sigma on every device, UP and DN at 0.25, 0.35 and 0.45 V) missed the 5 % budget of `pump_matching` at ff. The worst seed gave 6.94 % (seed 4), and 6 of the 20 seeds lay above 5 %. The seeds gave 4.2 % on average with a spread of 1.4 % (rms), against 2.2 % and 0.9 % at tt, where the worst was 4.00 %.

Cause: most of it was systematic. Without mismatch the same bench gave 4.16 % at ff, the source running 3.9 to 4.1 % above the sink at 0.35 and 0.45 V. The replica amplifier makes the two currents equal in the dummy branch between pulses. During an UP pulse the sink alone drains the 4 pF dummy, which fell 5.8 mV at 0.45 V, and the amplifier, fast enough at ff to follow within 500 ps, pulled vbp down 2.5 mV. The source current therefore rose from 63 to 74 uA across the pulse, while the sink, set by ibias alone, stayed flat.

Fix: the dummy capacitor is 8 pF, which halves the dummy's droop within a pulse and with it the rise of the source current. In single pulses at ff the mismatch fell to 0.7, 2.0 and 2.1 % at 0.25, 0.35 and 0.45 V, and the pump bench gives 2.117 % at ff without mismatch. The figures under mismatch after the change are in the pump matching runs and in the attempts on missed pump figures.

## At ss after the change

With the 8 pF dummy capacitor the mismatch case gives 3.35 % at tt and 4.25 % at ff, but 5.29 % at ss (seed 12, the only one of 20 above 5 %, the next at 4.77 %). Without mismatch ss gives 0.31 %, so at ss the seeds, not the pulse, set the figure. The source current is matched to the sink in the dummy branch, so the mirror ratios cancel, and what remains are offsets that hold the dummy away from out or split the switch pairs. Seed 12 at ss was run again with the offsets of chosen pump devices set to zero and every other offset as drawn (`benches/design/pump_seed_check.py`, recorded in the pump seed check at ss): 5.29 % with all offsets, 3.10 % without those of the replica amplifier's input pair (`pair_a`, one 2-fin device on each side), 2.47 % without its loads as well, and 0.56 % without the steering switches as well. The fix is therefore in the replica amplifier's input pair and loads and in the steering switches, built of separate parallel devices like the mirrors, and it has not been made yet.
