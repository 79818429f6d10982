# Ring band steps at the fast end

## What failed

The binary varactor bank at l=40n needed a 2.4:1 band range at tt to cover 3.0 to 4.0 GHz at ss and ff. A linear bank makes equal steps in period, so the step between the two fastest bands is the largest, and at ff it reached 10.1 % against a band span of 11.8 % (overlap 15 %, exploration run with stand-in loads).

## Cause

The off state of a varactor (gate on the phase, source and drain at the far rail) still carries its overlap capacitance, which at l=40n is a large share of its on capacitance. The bank therefore loaded the fastest band heavily, which lowered the top of the range and forced a wider bank. The fast bands also spread more over the corners than the slow ones, because the varactor charge falls at ss and rises at ff and so partly cancels the device spread only where the bank is on.

## Fix

The band varactors were lengthened to 72 nm with half the fins, and the fixed varactors to 80 nm, which roughly halves the off capacitance for the same on capacitance. The needed range fell to 2.3:1 and the fast-end step at ff to 8.7 %, which gave a least overlap of 25 % at ff and 30 % at tt and ss (exploration runs, stand-in loads). The ring as it stands gives 19.7 % at ff, because its gain was lowered afterwards to keep Kv/N under 130 MHz/V (see the attempts record of the ring). A geometric bank would need a non-binary code, which the 4-bit port does not have.
