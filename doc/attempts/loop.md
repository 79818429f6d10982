# Attempts at lock_typical

The row needs `locked = 1` from the loop bench at tt: the settling run locks, and the short whole-transistor run shows the count of 16 and a correction of the right sign.

| Attempt | Change | Result (loop bench, tt, schematic) |
|---|---|---|
| 1 | Pump enabled after the first pair of edges, the detector left to power up in whatever state the operating point gave | settling run: the control node fell from 0.35 V to 0.08 V and the offset grew past half a period, because the detector paired the first feedback edge with the second reference edge and the pump's source needed about 150 ns to start after its enable |
| 2 | Detector flip-flops cleared by initial conditions, pump enabled from the operating point, pump bias taken from an operating point of bias, pump and filter for the whole-loop runs | settling run locked, static phase error 1.23 ps; short run: 16 oscillator periods in every feedback period, but the offset grew from 41 ps to 70 ps over ten cycles while the control node rose by only 0.1 mV, so no correction was shown and `locked` was 0 |
| 3 | Start-up path in the bias, and initial conditions on the supply and logic nodes of every whole-core run | settling run locked, static phase error 0.999 ps; short run: 16 periods in every feedback period, offset from 43.4 ps to 13.5 ps over ten cycles, bias line between 0.321 and 0.348 V, `locked` = 1 (`signoff sim signoff/lugsail.toml loop --corner tt`, 21.5 minutes) |

The feedback count of attempt 2 was first taken between reference edges, which gives 15 when the two clocks slip by a fraction of an oscillator period. It is now taken between feedback edges, which is the divide ratio itself.

Attempt 3 met the row. The bench was then given a stronger decision and run again at tt (`doc/runs/loop-split-tt.txt`, 21.0 minutes), which gave the same figures and `locked` = 1 with the filter moved by 1.253 mV against 1.399 mV expected. In that decision the settling run counts as locked only with its mean offset within 15 ps, the short run's filter node must move by at least half of what the pump's nominal 50 uA should have put on C1 and C2 over its pulses, and the bias line must stay within 10 % of the pump's operating point. The power is printed only when the short run's count, correction, charge and bias are right.

# Attempts at lock at ss and ff

The row lock needs `locked = 1` from the loop bench at tt, ss and ff, with the same decision as lock_typical. Before these attempts the bench ran every corner in band 11 and stopped after its tuning run at ss and ff (`doc/failures/loop-preset-band.md`).

| Attempt | Change | Result (loop bench, schematic) |
|---|---|---|
| 1 | Band chosen at each corner by the logic's band search, run in Icarus on ring frequencies measured on transistors at the preset voltage (commit 42e38d9) | ss: band 15, settling run locked with a static phase error of 0.158 ps, agreement 4.48 %; short run counted 16 but ended at -22.7 ps against -13.7 ps in its pump-off free run, with the control voltage 1.0 mV below its start, so `locked` = 0 (`doc/runs/loop-ss.txt`, earlier run; `doc/failures/loop-start-frequency.md`) |
| 2 | Short run started where the whole core runs at 4.0 GHz, measured in its first free run (commit fc70914) | ss: band 15, the ring at 4.0061 GHz at the settled voltage and 3.9995 GHz at the corrected start of 0.3604 V; short run from 42.0 ps to 7.06 ps against 52.1 ps in the free run, filter moved 0.746 mV against 1.001 mV expected, `locked` = 1, 36.28 CPU minutes (`doc/runs/loop-ss.txt`) |
| 3 | Settling run repeated whole at a 2 ps step where ngspice stops it at 5 ps (commit 21579d7) | ff: band 7, settling run at 2 ps locked with a static phase error of 2.529 ps, agreement 7.19 %; ring at 3.9997 GHz at the settled voltage and 4.0000 GHz at 0.3316 V; short run from 45.3 ps to 1.89 ps against 46.9 ps in the free run, filter moved 1.101 mV against 1.101 mV expected, `locked` = 1, 36.11 CPU minutes (`doc/runs/loop-ff.txt`). Before it, the run of attempt 2 at ff stopped in its settling run (`doc/failures/loop-settling-step-ff.md`) |
| 4 | Same bench at tt (commit 7d553bc) | tt: band 10 (counts 249 and 263 tie at 7 from the target, so the lower band), settling run locked with a static phase error of 1.146 ps, agreement 4.53 %; ring at 4.0100 GHz at the settled voltage of 0.4129 V and 4.0003 GHz at 0.4075 V; the short run completed but the bench failed on the end-time check (`doc/runs/loop-tt.txt`, `doc/failures/loop-stop-digits.md`), 27.00 CPU minutes |
| 5 | Whole-loop runs stop at a time of five digits (commit 10c6204) | tt: band 10, settling run locked with a static phase error of 1.146 ps, agreement 4.53 %; short run from 43.40 ps to 2.95 ps against 44.45 ps in the free run, filter moved 0.894 mV against 1.025 mV expected, `locked` = 1, 29.04 CPU minutes (`doc/runs/loop-tt.txt`) |
