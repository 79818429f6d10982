# Duty detector kickback

## What failed

The first duty detector decided 0 for 50.5 % and 51 % inputs and gave wrong window decisions. At the rising clk edge the plus input dropped by 65 mV and the minus input by 30 mV.

## Cause

The comparator inputs were fed from the filter caps through the nmos select tree on one side and a single switch on the other. The kickback of the input pair met different resistances on the two sides, so a large differential step arrived during the decision.

## Fix

The second filter section was moved behind the select, as one 40 kOhm and 200 fF section on each comparator input. The kickback now meets the same 200 fF on both sides through a 2-fin chopper, and the decisions are correct in both chop states.
