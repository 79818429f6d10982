# Ring bench gain under mismatch read from part of a period

## What failed

The first mismatch case of the ring bench (`make blocks BLOCK=ring MISMATCH=1 CORNER=tt`, seed 1, commit d22b596 with the ring bench of this change) printed kv_n_mhz_per_v from 75.33 to 150.81 MHz/V, where the same sweep without offsets gives 91.0 to 102.1 MHz/V.

## Cause

The bench takes a segment's frequency from the merged rising edges of all eight phases, which run at eight times the ring frequency only while the phases are evenly spaced. Its windows (0.126 ns in the band run, 0.226 ns in the slope run) hold less than one period of the slower bands. Under mismatch an interval is off by up to about 2 ps, so a window that starts and ends on different phases misreads the frequency by up to about 1 %, while a 20 mV control step moves it by only about 0.8 %.

## Fix

On MISMATCH=1 every segment is measured for 0.7 ns, which holds one whole period of the slowest band at ss (0.51 ns), and the merged train is cut to whole periods, so that it starts and ends on the same phase. A window without a whole period is an error. The sweep without offsets is measured as before. The case then gave 87.77 to 109.48 MHz/V, with every ring row met at tt (commit 5b5030b, 2026-12-21, 11.6 CPU minutes, schematic).
