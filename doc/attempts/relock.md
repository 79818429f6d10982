# relock

Row relock: lock flag within 1 us of leaving standby after a 20 C drift during standby, with band and trim codes held (model).

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | the design as built: band search with the nearer neighbour, window check after standby | tt: band 10 stepped to 11, lock after 1.20 us; ss 0.856 us and ff 0.712 us with the band held | model bench, 2026-12-21 (doc/runs/model-relock.txt) |
| 2 | control window widened from 0.25 to 0.45 V to 0.22 to 0.48 V (bias divider 17.6k, 10.4k, 10.4k, 17.2k), with the oscillator's band tables measured at both range ends and 20 C from the corner | tt: band 10 settles at 0.4118 V and the 20 C drift takes it to 0.4803 V, 0.8 mV past the window end of 0.4795 V, so band 10 stepped to 11 and lock came after 1.208 us (`relock_stepped_us`); ss 0.864 us and ff 0.712 us with the band held | model bench, tt, ss and ff, 2026-12-21 (doc/runs/model-tt.txt, model-ss.txt, model-ff.txt) |
| 3 | band choice: the other neighbour of 4.0 GHz (band 11) in place of band 10, evaluated on the model's band tables of attempt 2 without a change to the logic, because the search already keeps the band whose count at vmid is nearer the target | band 11 settles at 0.2868 V and 20 C toward the lower end takes it to 0.2126 V, 7 mV under the window end of 0.2197 V, so a band step follows as in attempt 2 | benches/design/band_placement.py on the tt parameter file of attempt 2 (doc/runs/relock-placement-tt.txt) |

The best figure is attempt 2 at tt, 1.208 us with the band stepped. The failure note on the band step after standby gives the cause and the next change.
