# Duty decisions one trim code late in the model

## What failed

With the comparator offset at 15.5 mV and the eight phases spread from 46.8 to 54.5 % (tests/cases/duty_offset.params), five of the eight trim codes of the logic bench lay 1.5 to 3.5 codes from the code where the phase crosses half. The same case with no offset still missed, so the chopped search was not the cause.

## Cause

The duty detector model advanced each averaging section with its input taken as constant since the last update. The plus input was advanced from the selected phase average of the previous update, and that average still held the value of the previous trial code, because the model updated the plus input before the phase averages. Each decision therefore judged the previous trial.

## Fix

The selected phase now passes both averaging sections in cascade with the exact solution for a step input, and every input is taken at the value applied since the last update. All eight codes then lay within one code of the crossing, with and without the offset.
