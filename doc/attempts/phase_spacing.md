# Phase spacing attempts

The row allows 2.5 ps of spacing error at ss under 12 mV sigma threshold mismatch. Each row below is one design state and the figure the phases bench gave for it, from the schematic. Attempt 0 ran with the bench's former 1 ps step, and the same design gave 4.829 and 2.261 ps with the 2 ps step of the later rows. Every run is recorded in `doc/runs/phases-ss.txt`, and the ring and output buffer runs of the attempts in `doc/runs/phase-spacing-attempts.txt`.

| Attempt | Change | spacing_ps at ss: outputs, ring phases | RMS per interval at the outputs | Run |
|---|---|---|---|---|
| 0 | Design as it stands: ring stages of 10 single-fin devices a side, tap buffers of 2, output buffer input inverter of 2, fixed varactors 6 fins | 4.830 (seed 2, 3.0 GHz), 2.262 | 1.674 ps | `signoff sim signoff/lugsail.toml phases --corner ss`, commit d22b596, 2026-12-21 |
| 1 | Input inverter of 4 single fins a side | not measured: band 15 gives 3.851 GHz at 0.35 V, and no band reaches 4.0 GHz inside the bench's tuning range of 0.25 to 0.45 V; the ring bench gives fmax 4.033 GHz at ss against 4.171 | | same command, commit 00268f1, 2026-12-21 |
| 2 | Input inverter of 6 single fins a side, fixed varactors 4 fins, so that the phase load stays about the same | 4.762 (seed 19, 3.0 GHz), 2.248 | 1.545 ps | same command, commit c1562e4, 2026-12-21 |
| 3 | Input inverter of 8 single fins a side, fixed varactors 3 fins | 4.991 (seed 19, 3.0 GHz), 2.260 | 1.430 ps | same command, commit 09c474c, 2026-12-21 |
| 4 | Design of attempt 0 with the output buffer's trim moved to the falling edge only (second driver, pmos-switched bank, nor), made for the trim step rows | 4.545 (seed 9, 3.0 GHz), 2.283 | | same command at the merge of that buffer, LUGSAIL_NGSPICE_RUNS=3, 21.73 CPU minutes, 2026-12-21 |

Each extra pair of single-fin input devices costs about 1.6 % of the fastest band at ss, and one fin less on each fixed varactor pays for about two pairs. The ring rows stayed met at ss and tt in attempts 2 and 3, but fmax at ss fell from 4.171 to 4.144 and 4.129 GHz. The larger input inverter also moved the output buffer's own figures at ss, outbuf_top from 53.596 to 53.206 and 53.131 % and outbuf_step from 0.726 to 0.734 and 0.745 %. Neither attempt keeps those rows where they were, and the duty bench was not run on them.

The input inverter lowers the rms error at the outputs by less than its own share predicts. Its share in the breakdown (1.22 ps) would fall to 0.70 and 0.61 ps with 6 and 8 devices a side if it followed one over the square root of the count, which would leave 1.34 and 1.30 ps in all. The runs gave 1.545 and 1.430 ps. The worst of the 960 interval errors of a run stays near 4.8 to 5.0 ps because it lies about 3.3 sigma out, and the other buffer groups and the ring alone leave about 1.15 ps rms. None of the three states meets the row, so the design was returned to attempt 0 (the failure note on the buffer spread gives the cause and what is left to change).

The buffer whose trim moves the falling edge only (attempt 4) took the worst output error from 4.829 to 4.545 ps with the ring phases unchanged, because its rising edge no longer passes the trim bank. The rest is the input inverter and the stages after the trim, as in the breakdown.
