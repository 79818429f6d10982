# Duty search: restart presets on the falling-edge trim buffer

## What failed

The first run of the search duty bench on the output buffer whose trim moves the falling edge only (seeds 1 and 2 at tt, schematic, main at commit c0aa8a4, 2026-12-22) stopped at the first restart of each seed with `KeyError: 'xout0.low4'`. No corner had run the search on that buffer before.

## Cause

A restart sets the gates of the trim bits that change and the caps they newly hang from a bit already at the new level. The presets were written for the former buffer, whose bank had an nmos-switched cap (`lowN`) that a bit going high hung on the output node. The falling-edge buffer has only pmos-switched caps (`highN`) on n4, hung while a bit is low, so the saved state had no `lowN` node to copy.

## Fix

A bit going high now only has its gate set, since its cap is parked and needs no preset. A bit going low has its gate and its newly hung `highN` cap set from another low bit, or its gate set to the rail when no bit is low (`lugsail.duty.restart_presets`). With that, seeds 1 and 2 ran through at tt with every output settled and a largest repeat of 0.101 and 0.160 mV.
