# outbuf_step and outbuf_bottom

Rows outbuf_step (the largest duty change between neighbouring trim codes, at most 0.6 %) and outbuf_bottom (duty at code 31 at most 47.4 %), with outbuf_top (duty at code 0 at least 52.6 %) beside them, all from the outbuf bench: one buffer from a 4 GHz clock through 1 kOhm into 20 fF and the detector's averaging section, stepped through every code, schematic. The trim must cover the untrimmed error plus three sigma of the detector offset in steps of 0.6 % or less, and it must move the falling edge only (design review, finding RC-3). Both rows share this record because one change serves both. The causes are in the failure notes "Output buffer trim at ss and ff" and "One-edge trim of the output buffer".

| Attempt | Change | Step (tt, ss, ff) | Code 0 (tt, ss, ff) | Code 31 (tt, ss, ff) | Run |
|---|---|---|---|---|---|
| 0 | the design before: nmos-switched caps (high bit) and pmos-switched caps (low bit) on n2 | 0.513, 0.726 (missed), 0.339 % | 57.777, 53.596, 56.092 % | 45.191, 40.280, 47.796 (missed) % | `signoff sim signoff/lugsail.toml outbuf --corner C`, commit bad8e6e, 2026-12-21 (run record of the outbuf bench) |
| 1 | one-edge trim: the trim driver split into a direct driver (n2, 3 nmos and 1 pmos fin) and a delay driver (n4, 3 nmos and 5 pmos fins), the pmos-switched bank alone on n4 with caps of 0.15, 0.45, 1.06, 2.27 and 4.62 fF, and the second inverter replaced by a nor of n2 and n4 without the n4 pull-down (12 and 12 pmos fins in series, 4 nmos fins on n2) | 0.420, 0.588, 0.324 %, met | 56.741, 57.131, 54.254 %, met | 44.648, 42.615, 45.927 %, met | `signoff sim signoff/lugsail.toml outbuf --corner C`, commit 6fa0344, 2026-12-21 21:20 UTC, schematic (run record of the outbuf bench) |

Attempt 1 is kept. No step goes against the trim at any corner (reversals = 0, where attempt 0 had one at ff). The input inverter and the output inverter are as before, and n1 carries the same 6 nmos and 6 pmos fins, so the input inverter sees the same load. The detector bench, which drives its in0 from this buffer, met every row at tt, ss and ff on it (ripple 0.0191, 0.0081 and 0.0566 mV, `signoff sim signoff/lugsail.toml dutydet --corner C`, 2026-12-21 21:49 to 21:58 UTC, run record of the duty detector bench). The phases, duty and pump benches, which also carry it, were not run on it.

The mismatch case at tt (`make blocks BLOCK=outbuf CORNER=tt MISMATCH=1`, 20 seeds of 12 mV, commit 6fa0344, 2026-12-21) meets the three rows: the largest step is 0.516 % (0.536 % before), code 0 gives at least 55.708 % and code 31 at most 45.150 %, and no seed has a step against the trim (2 before). The mismatch case was not run at ss, where the step without offsets is 0.012 % inside its row.

Over the 32 codes the rising edge of out now moves by at most 0.62 ps at tt, 1.71 ps at ss and 0.55 ps at ff, against 14.3, 21.2 and 8.5 ps before, while the falling edge spans 30.3, 37.6 and 20.5 ps (17.2, 12.2 and 12.3 ps before). These are the mean edge times of out against the input clock in each code's window of the bench's waveform, at each corner without offsets (attempt 0 from the bench on commit 2c14ea8, attempt 1 from the same bench on the netlist of attempt 1 before its commit, 2026-12-21, schematic).

## Sizing runs before attempt 1

Attempt 1 was sized with the outbuf bench run on variant netlists under build/ (working tree on commit 2c14ea8, 2026-12-21, schematic, tt, ss and ff each):

| Variant | Change | Finding |
|---|---|---|
| a | the design before with its nmos-switched branch removed | at ss the duty rose from code 0 to code 8 (reversals = 8), because the pmos-switched caps slowed the rising edge by up to 15 ps as well |
| b | delay driver and nor with the n4 pull-down kept, 4 and 4 fins a side on each driver | still not monotonic at ss; code 31 at 50.1 to 50.5 % at all corners |
| c | delay driver with an 8-fin pull-up | monotonic, but code 31 stayed at 50.5 to 51.0 %, since the earlier of n2 and n4 rising set the rising edge through the nor's n4 pull-down |
| d | nor without the n4 pull-down, drivers of 10 and 12 fins | every row met (ss step 0.588 %), but n1 carried 22 fins in place of 12 |
| e | drivers of 6 fins a side in all, binary caps | ss step 0.628 %, one reversal at ff, the LSB too heavy by the 0.15 fF of wire on its node (seen in the next run) |

Attempt 1 is variant e with each cap less its wire and bits 3 and 4 set between the weights that ss and ff favour (bit 4 weighs more at ss than at ff).

## The step at the slow-cold crossing and with doubled wire loads

Attempt 1 meets the row at tt, ss and ff, but misses it at the slow-cold crossing (0.636 %, `make crossings-outbuf`, commit 59604bb) and at ss with every wire load doubled (0.672 %, `make wireload-outbuf`, same commit), both 2026-12-21, schematic. Two scalings of the whole bank were run with the outbuf bench and reverted:

| Attempt | Change | step_pct | outbuf_top | Run |
|---|---|---|---|---|
| 2 | every bank weight (cap plus its 0.15 fF of wire) times 0.9 | 0.393 tt, 0.556 ss, 0.304 ff, 0.598 ss_cold | 55.866 tt, 56.439 ss, 53.706 ff | `signoff sim signoff/lugsail.toml outbuf --corner C`, `signoff sim benches/crossings.toml outbuf --corner ss_cold`, working tree on d159c96, 2026-12-21 |
| 3 | every bank weight times 0.85 | 0.386 tt, 0.540 ss, 0.295 ff, 0.583 ss_cold, 0.612 ss with doubled wire loads | 55.431 tt, 56.038 ss, 53.420 ff, 52.33 ff_hot_low (missed) | the same commands at every corner and crossing, and `--at cwire=3e-16` at ss and ff |

A smaller bank lowers the step everywhere, but it also lowers the duty at code 0, and at the fast-hot low-supply crossing outbuf_top (53.152 % with attempt 1) falls below its 52.6 % at 0.85 and to about its limit at 0.9. The range of the trim, not its resolution, is what is short there, so a smaller bank only trades one row for the other. The design stays at attempt 1. Meeting both needs a step that does not grow toward the slow corner, for example a sixth bit or weights that track the delay driver's strength.
