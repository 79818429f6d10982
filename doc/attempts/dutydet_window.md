# dutydet_window

Row dutydet_window: no wrong window decision in either chop state with ctrl 20 mV either side of vlo (0.22 V) and of vhi (0.48 V), detector bench, schematic. The bench stops when a comparator does not resolve, so the other detector rows stopped with it.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | the design as built: ctrl switched onto the duty comparator's plus input and the window end onto its minus input, nmos input pair | stopped at tt and ff, the comparator did not resolve with ctrl at 0.20 V against vlo (settings 35 and 34); met at ss | CI run of 943da96 (doc/runs/ci.txt); the tt stop again on 2b163a4 with `signoff sim signoff/lugsail.toml dutydet --corner tt`, 2026-12-21 |
| 2 | the window ends compared by two comparators of their own, a pmos strongarm at vlo and an nmos strongarm at vhi, ctrl and the ends on gates through 20 kOhm and 25 fF; their clocks and the duty comparator's clock gated by nand and nor stacks; the duty comparator's input switches removed | no bench figure: the operating point failed at ff and -40 C in scratch decks of the bench's window settings | scratch decks at ff, 2026-12-21, working tree on 2b163a4 |
| 3 | selects decoded by pass gates and the duty comparator clocked as before; separate nand latches for the window ends and an output select | tt: window_wrong = 0, every detector row met, but residual_mv = 3.000 (trips 2.87 and 3.12 mV below half supply), traced to the decision latch's state loading xp and xm (failure note "Duty comparator remembers its previous decision") | `signoff sim signoff/lugsail.toml dutydet --corner tt`, working tree on 2b163a4, 2026-12-21 |
| 4 | inverters between each strongarm and its decision latch (nor latches for the nmos comparators); the detector bench's decks start with 100 Gohm shunts | tt: every row met, residual_mv = 0.125, offset_mv = 0; ff: the ripple deck stopped at 52 ps with a step too small at wlo, which now reaches only resistors | `signoff sim --out build/det_C signoff/lugsail.toml dutydet --corner C`, commit 3c18c71, 2026-12-21 |
| 5 | wire load on the ctrl, vlo and vhi nets inside the block | every detector row met at tt, ss and ff and at the four crossings; window_wrong = 0 everywhere | doc/runs/dutydet.txt and doc/runs/crossings/dutydet-*.txt, commit 97a7884, 2026-12-21 |

Attempt 5 is the design. Its figures are in the table below (schematic, no mismatch).

| Corner | wrong_decisions | window_wrong | offset_mv | residual_mv | ripple_mv | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0.125 | 0.0177 | 4.2 |
| ss | 0 | 0 | 0 | 0.125 | 0.0093 | 2.56 |
| ff | 0 | 0 | 0 | 0.125 | 0.0532 | 5.61 |
| ss_cold | 0 | 0 | 0 | 0.125 | 0.0048 | 2.98 |
| ff_hot_low | 0 | 0 | 0 | 0.125 | 0.0377 | 4.28 |
| ff_slow_rc | 0 | 0 | 0 | 0.125 | 0.0131 | 5.95 |
| ss_fast_rc | 0 | 0 | 0 | 0.125 | 0.0277 | 2.7 |

The CPU minutes were 0.6 to 1.2 a corner before the change. The decks are larger, and at tt, ff, ff_hot_low and ff_slow_rc the first round of decisions (the phase and window settings) stopped on a step too small at 5 ps and ran again with 2 ps, as the bench allows.

The mismatch case at tt (20 seeds) met every detector row at the same commit: window_wrong = 0, residual_mv = 2.375, offset_mv = 14.875, wrong_decisions = 0, 24.95 CPU minutes (doc/runs/dutydet.txt).
