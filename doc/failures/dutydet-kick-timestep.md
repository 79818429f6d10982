# Kick runs stopped at the first comparator clock

## What failed

The first kick runs of the detector bench (`signoff sim signoff/lugsail.toml dutydet --corner tt`, the bench's first form, uncommitted, on 822f75f, 2026-12-22) stopped at both window ends at 134.03 ns, the middle of the first comparator clock edge, with a time step too small on the bias divider's top node (xbias_check.top). The largest step was 10 ps. At 20 ps the run stopped at the same edge, and with gear integration it stopped at the first select edge at 2 ns.

## Cause

The top node of the bias divider has only its wire load and the drain of the 16-fin divider switch, behind 0.4 kOhm, so its time constant is well under a picosecond. After a long step across the quiet part of the run, the clock edge's kick through the high end comparator and vhi reaches that node, and ngspice could not find a step that met its error bound. The detector bench had not carried the bias before, and the pump and loop benches, which do, step at 2 to 5 ps.

## Fix

The kick runs take a largest step of 5 ps and go again at 2 ps when a run still stops with a step too small. In a shortened run at tt (no wait before the clock, ctrl at 0.22 V) 5, 3 and 2 ps gave a kick of 0.2453 to 0.2455 mV. The wait before a clock where the select changes is programmed to 4 reference cycles in the bench instead of the 32 after reset, which keeps the runs at 146 ns and about 2.5 CPU minutes each at tt.
