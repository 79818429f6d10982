# Output buffer attempts

Each row is one attempt at a figure the output buffer missed, in the order they were made. All figures are from the schematic. Duty rows come from duty decks like benches/design/buf_outbuf_duty.sp with only the listed codes, and spread rows from the sensitivity deck benches/design/buf_outbuf_spread.sp, which shifts one device of each group by 12 mV and adds the delay changes in quadrature over the devices of the group. The budget is 0.4 ps rms of delay error per buffer, and the range should cover the untrimmed error plus three sigma of the detector offset at every corner.

## Delay spread

| Attempt | Change | Figures (rising, falling edge) | Run |
|---|---|---|---|
| 1 | Inverters of 6, 8 and 7 or 8 devices a side after the input stage, 0.3 fF units on n2 | 0.40, 0.46 ps | spread, tt, 4 GHz |
| 2 | Second inverter 16 devices a side, MSB switches in 4 devices, bit 3 in 2 | 0.36, 0.35 ps | spread, tt, 4 GHz |
| 3 | Gate decoupling on the trim bits, caps raised to 0.35 fF (nmos side) and 0.7 fF (pmos side) per unit for range, second inverter 12 a side | 0.57, 0.56 ps | spread, tt, 4 GHz |
| 3 | same | 1.07, 0.92 ps | spread, ss, 3 GHz |

The final design is attempt 3, which misses the budget. The pmos switches of bits 2 and 3 (0.34 and 0.49 ps at ss), the trim driver (0.50 ps) and the second inverter (0.48 ps) lead, all through the slow edges of n2 that the range needs. Attempts 1 and 2 met the budget at tt only because their trim lines bounced, which made the trim stronger for the same caps and is not a property of the block (see the failure note on the trim driver).

## Duty at code 16 and range over corners

| Attempt | Change | Code 16 duty (tt 4 GHz, ss 4 GHz, ff 3 GHz) | Range, code 0 to 31 | Run |
|---|---|---|---|---|
| 1 | Gate decoupling, 0.5 fF units on both branches | 50.0, 45.7, 50.8 % | 56.2 to 43.8 % at tt, 54.0 to 37.5 % at ss, 53.6 to 48.0 % at ff | duty, codes 0, 15, 16, 31 |
| 2 | Units 0.35 fF (nmos side) and 0.7 fF (pmos side) | 52.5, 49.2, 51.8 % | 58.3 to 45.8 % at tt, 54.2 to 41.3 % at ss, 54.9 to 48.7 % at ff | same |
| 3 | Pmos switches doubled in fins | 51.9, 47.1, 51.8 % | ss reaches only 48.2 % at code 0 | same |
| 4 | Pmos units 1.0 fF | 54.0, 49.5, 52.7 % | 53.2 % at code 0 at ss, lower than attempt 2 | same |
| 5 | Attempt 2 with second inverter 12 a side and output inverter 8 a side | 51.4, 47.6, 51.3 % | 57.1 to 44.8 % at tt, 52.3 to 39.7 % at ss, 54.3 to 48.1 % at ff | same |

Attempt 5 is the final design. The pmos branch loses strength at ss while the nmos branch gains, so the untrimmed duty at ss sits about 4 % below tt. The next step is two nmos-switched banks, one on n2 and one on n3 driven from the inverted bits, so both branches use the same device type and follow the corners together.

## Final figures that miss

benches/design/buf_outbuf_duty.sp on the final design gives a largest step of 0.72 % at ss and 4 GHz (limit 0.6 %), and at ff and 4 GHz a curve that is not monotonic, with a range of only -2.6 to +5.7 % around 50 %. The ff run at 3 GHz was stopped before it finished and is not reported.
