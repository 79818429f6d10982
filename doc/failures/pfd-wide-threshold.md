# Wide stayed low after a 138 ps pulse at ss

## What failed

The detector bench judges wide by the width of the longer of the UP and DN pulses of each reference cycle. Wide must be held high from 1 ns after the cycle's reference edge to 0.2 ns before the next after a pulse of 130 ps or more, and held low after one of 70 ps or less. At ss the pulses of the 80 ps phase errors, 138 ps wide with the 58 ps reset delay, left wide low, so `pfd.wide_wrong` was 2 (`signoff sim signoff/lugsail.toml pfd --corner ss`, commit baaa8b3, schematic). tt and ff met the row.

| Corner | Widest pulse that left wide low | Narrowest pulse that set wide |
|---|---|---|
| tt | 104.3 ps | 124.1 ps |
| ss | 138.4 ps | 157.9 ps |
| ff | 80.2 ps | 95.2 ps |

## Cause

The threshold is the delay of the eight-inverter width chain plus the gates around it, so it spreads with the inverter delay, about 1.7 to 1 from ss to ff. The earlier design check read the threshold against phase errors of 50 and 150 ps, which at ss are pulses of 108 and 208 ps, and so did not see that the threshold at ss lies above 130 ps of pulse. The spread alone fits inside 70 to 130 ps, which allows 1.86 to 1, so the chain is too long rather than too corner-sensitive.

## Fix

See the attempts for the row pfd_wide.
