# No operating point at -40 C with slow passives

At the slow and cold crossing (ss models, 0.665 V, -40 C, rscale and cscale 1.2) and at ff models with slow passives (0.735 V, -40 C, 1.2), the bias bench stopped in its first transient with "Transient op failed, timestep too small" at node `xbias.en_b`, and the pump bench stopped the same way in its first current sweep (`make crossings`, 2026-12-21). The ff corner of CI, also at -40 C but with rscale 0.8, found the same operating point. With the 0.22 to 0.48 V divider the pump bench's preset deck failed the same way at the ff corner itself.

Cause: the solver, not the circuit. The bias is disabled at the start of those decks, so most of its nodes hang on 1e11 ohm shunts and sub-threshold currents that at -40 C are smaller still. Gmin stepping and source stepping both stop on the enable inverter's output. The same decks with 1e10 ohm shunts find the operating point. At ff the pump bench's preset deck then ran through, and the bench gave a preset settling of 150.8 ns, the figure of its earlier run with 1e11 ohm shunts and the former divider (`signoff sim` of the pump bench at ff, 2026-12-21).

The detector bench's trip deck, which has no shunts, stopped the same way at the slow and cold crossing. Fix: `spice.run_deck` runs a deck once more with 1e10 ohm shunts when ngspice reports no operating point, in place of the deck's 1e11 ohm shunt line or after its title, and says so at the top of the log (the first log is kept as `NAME_first.log`). 1e10 ohm leaks 70 pA at 0.7 V, far below every current that these decks measure. The droop of the held node, which such a leak would move, is taken from a standby transient without shunts (`blocks.hold_leakage`). The retry is covered by two tests in `tests/test_spice.py`.
