# Duty detector at ff and -40 C

## What failed

In benches/design/buf_dutydet_decisions.sp at ff the 50.5 % input decided 0 in both chop states, while 49, 49.5 and 51 % and both window cases decided correctly. At tt and ss every case was correct.

## Cause

Not found yet. benches/design/buf_dutydet_offset.sp at tt shows the same kind of error, smaller: in0 up to 0.5 mV above half supply decided 0 in both chop states, so the path ahead of the chopper carries a systematic offset between 0.5 and 3.5 mV at tt that chopping cannot cancel. Because the wrong decision holds in both chop states, the error lies ahead of the chopper and is not the comparator offset, and it is larger than 3.7 mV (0.5 % of duty). The plus input of the 49 % case sat 0.76 mV lower against the minus input than the ideal averages give, which does not explain it alone.

## Fix

None yet. The next step is to print plus and minus of the 50.5 % case at ff and to compare the select tree and the half-supply path, including leakage of the off switches at -40 C.
