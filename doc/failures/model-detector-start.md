# Model bench: detector paired the wrong edges

The detector run with the feedback 100 ps behind the reference gave a DN pulse of nearly a whole period and an UP pulse of only the reset width, so the detector took the feedback as leading by 3.9 ns.

Cause: both clocks were started at the middle of a period, the reference at its mid level and the feedback low, so the operating point and the first half period left the DN flip-flop set before the first reference edge.

Fix: both clocks start high and first fall a quarter period into the run, as in the loop bench's settling run. The bench keeps the 100 ps case and fails when it does not widen UP over DN by more than 50 ps, so a detector that pairs the wrong edges cannot pass.
