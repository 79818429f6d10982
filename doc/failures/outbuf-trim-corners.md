# Output buffer trim at ss and ff

## What failed

The outbuf bench (one buffer from a 4 GHz clock through 1 kOhm, into 20 fF and the detector's averaging section, no mismatch) misses two of its rows on the schematic:

| Corner | Code 0 | Code 16 | Code 31 | Largest step | Steps against the trim |
|---|---|---|---|---|---|
| tt | 57.78 % | 51.98 % | 45.19 % | 0.513 % | 0 |
| ss | 53.60 % | 48.51 % | 40.28 % | 0.726 % (limit 0.6) | 0 |
| ff | 56.09 % | 52.10 % | 47.80 % (limit 47.4) | 0.339 % | 1, from code 15 to 16 |

## Cause

At ss the step grows steadily with the code, from 0.35 % between codes 0 and 1 to 0.73 % between codes 30 and 31. A higher code hangs more nmos-switched caps on n2 and slows its rising edge, and the weak pmos of the trim driver at ss and 125 C makes each added femtofarad cost more delay once the edge is already slow. The largest steps therefore lie at duties of 40 to 44 %, far below the codes that a trim at ss uses (the crossing lies near code 10, where the step is about 0.4 %), but the row holds the whole range.

At ff the whole curve sits about 2 % above half and the bank is weaker (the range is 8.3 % against 12.6 % at tt), because cscale shrinks the switched caps and not the wire and junction loads beside them. The same cause makes the step from code 15 to 16 go the wrong way by 0.05 %, as the major-carry note (buf-msb-step) predicted for ff.

Both misses come from the two branches of the bank using different device types, whose strengths move apart over the corners. The output buffer's attempt record already names the remedy: two nmos-switched banks, one on n2 and one on n3 driven from the inverted bits.

## Fix

The bank is no longer split by device type. Following design review finding RC-3, one pmos-switched bank on a delayed copy of the signal sets the falling edge only, and the rising edge comes from a direct copy (failure note "One-edge trim of the output buffer"). The largest step is 0.420 % at tt, 0.588 % at ss and 0.324 % at ff, and code 31 gives 44.648, 42.615 and 45.927 % (`signoff sim signoff/lugsail.toml outbuf --corner C`, commit 6fa0344, 2026-12-21, schematic; attempt record "outbuf_step and outbuf_bottom"). The step at ss is 0.012 % inside its row. The figures of the duty bench and of the phases bench were made on the former buffer and have not been run again on this one.
