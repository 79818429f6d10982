# Whole-loop runs stopped by the open wide output

## What failed

At ff the loop bench's short run stopped with "Timestep too small ... trouble with node ref" 50 ps after a falling reference edge (7.82 ns in the CI run of b0b68b1), and the settling run stopped the same way at a 5 ps step at ss (4.98 ns) and at ff (1.07 ns). The earlier repairs clocked the window comparators from a buffered clock and retried a stopped run with the duty detector's clock on a source of its own, but the settling run has no duty detector at all.

## Cause

ngspice names the first node of the deck that fails its convergence test, and ref is the first free node of every loop deck. With the reference source moved to the end of the settling deck, the same stop at the same time was reported at xbias.en_b, so the name says nothing about where the trouble is.

The short run's deck from the CI run of b0b68b1 was run again to 7.9 ns with every node saved (schematic, ff, 2026-12-21). It stopped at 7.8216 ns as before. At that moment the clear pulse of the falling reference edge was resetting the detector's wide latch. wide_q fell from 0.74 to 0.08 V within 10 ps, wide fell from 0.75 to 0.31 V within one 2 ps step, and in the failed point wide stood at 11.7 V and wide_i at 4.7 V. Every other node was within the supply.

wide is an output of pll_core that the loop bench left open. Its only capacitance was the drains of the 2-fin output inverter, with no wire and no gate, so its time constant was far below the time step. The duty detector's dec output was open in the same way and rang by a few microvolts at every step. On the chip both drive the logic, and the pfd bench already loads wide with one logic gate. The stop is therefore an artefact of the bench, not of the detector's clock input.

## Fix

In every whole-core run and in the settling run, wide and dec each drive one logic gate (a 2-fin inverter) with wire capacitance on its input and output. The duty detector's clock stays on the reference net, as on the chip, and the retry with the detector's clock on its own source is removed. No circuit under analog/ was changed.

With these loads the same short-run deck at ff ran through 16 ns at 2 ps, past the former stop and two more reference edges. The settling deck at ss ran through 40 ns at 5 ps. At ff the settling deck still stops at 5 ps on the detector's reset edge, whether it runs with gear integration, 10 fF on fb or wire capacitance on UP and DN. It runs through at 4 ps, so the settling run now steps down from 5 ps to 4 ps and only then to 2 ps. These settling decks are those of the loop bench at commit 2c14ea8 with the load added, run to 40 ns (schematic, 2026-12-21). In the loop bench runs of commit 806290c (`signoff sim signoff/lugsail.toml loop` at tt, ss and ff, schematic, 2026-12-21) the settling run completed at 5 ps at tt and ss and at 4 ps at ff, no whole-core run stopped, and the loop locked at every corner.

The detector's own run for the loop model (lugsail/blocks.py) and the pump bench also leave wide open. They have not stopped at the three corners, but the pump bench's stop at ff with doubled wire loads, in its enable case, was reported at ref in the same way and has not been looked at.
