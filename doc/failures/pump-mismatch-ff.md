# Pump matching under mismatch at ff

The mismatch case of the pump bench (`make blocks BLOCK=pump MISMATCH=1`, 20 seeds of 12 mV sigma on every device, UP and DN at 0.25, 0.35 and 0.45 V) misses the 5 % budget of `pump_matching` at ff. The worst seed gives 6.94 % (seed 4), and 6 of the 20 seeds lie above 5 %. At tt the worst is 4.00 % (seed 11).

Cause: most of it is systematic. Without mismatch the same bench gives 4.16 % at ff, the source running 3.9 to 4.1 % above the sink at 0.35 and 0.45 V while they agree within 1.3 % at 0.25 V. The replica amplifier makes the two currents equal in the dummy branch between pulses, so the difference is expected to arise within the 500 ps pulse itself, and it grows with the control voltage. The seeds, with eight separate devices in each mirror, give 4.2 % on average with a spread of 1.4 % (rms) at ff, against 2.2 % and 0.9 % at tt, which leaves little room at ff. The cause of the systematic part within the pulse has not been found yet, so no size was changed.

Effect: a 7 % mismatch over the 35 ps reset overlap at ff shifts the locked phase by about 2.4 ps, well inside the 15 ps of the static phase error row. The 5 % figure is the pump's own budget.
