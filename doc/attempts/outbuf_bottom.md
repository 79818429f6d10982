# outbuf_bottom

Row outbuf_bottom: duty at code 31 at most 47.4 %, half less three sigma of the detector's 6 mV design offset, from the outbuf bench (one buffer from a 4 GHz clock through 1 kOhm into 20 fF and the detector's averaging section, every code, schematic). The change is shared with the row outbuf_step, whose attempt record ("outbuf_step and outbuf_bottom") gives the design, the sizing runs and the edge times. The cause at ff is in the failure note "Output buffer trim at ss and ff".

| Attempt | Change | Code 31 (tt, ss, ff) | Steps against the trim | Run |
|---|---|---|---|---|
| 0 | the design before: nmos-switched and pmos-switched caps on n2 | 45.191, 40.280, 47.796 % (missed at ff) | 1, at ff from code 15 to 16 | `signoff sim signoff/lugsail.toml outbuf --corner C`, commit bad8e6e, 2026-12-21 |
| 1 | one-edge trim: a pmos-switched bank on a delayed copy n4, merged with the direct copy n2 in a nor without the n4 pull-down | 44.648, 42.615, 45.927 %, met | none | `signoff sim signoff/lugsail.toml outbuf --corner C`, commit 6fa0344, 2026-12-21 21:20 UTC, schematic |

Attempt 1 is kept. The mismatch case at tt (`make blocks BLOCK=outbuf CORNER=tt MISMATCH=1`, 20 seeds of 12 mV, same commit) gives 45.150 % at worst (seed 15), with no step against the trim, against 45.566 % and 2 such steps before.
