# Band table stopped at ff with a 2.5 ps step

The model bench at ff with its band tables at a 2.5 ps step (`LUGSAIL_NGSPICE_RUNS=2 signoff sim signoff/lugsail.toml model --corner ff`, schematic, commit 9e4607f, 2026-12-21) failed in the corner's own table at -40 C: ngspice stopped at 2.56 ns with a time step too small on `en`, and the bench printed no figure. The same table at tt and ss had run through at 2.5 ps. Run alone on the same netlist and header, the table at ff stopped again at 1.5 ps (at 9.90 ns, also on `en`) and ran through at 2 ps, so the stop depends on where the steps fall rather than on the step's size. The enable and the band bits reach the ring through 1 kOhm and 1 fF, a 1 ps time constant, which the trapezoidal rule carries badly at a step of several picoseconds.

Fix: a table that ngspice stops goes again at 2 ps and then at 1 ps (`TABLE_STEPS` in `benches/model.py`), and the corner's other tables start at the step that its own table took, so that the tables of one corner, which the drift and relock cases compare, share a step. The retry keeps the name of its step (`ring_bands_2ps.log`), and the stopped run's log stays beside it.
