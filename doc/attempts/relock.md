# relock

Row relock: lock flag within 1 us of leaving standby after a 20 C drift during standby, with band and trim codes held (model).

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | the design as built: band search with the nearer neighbour, window check after standby | tt: band 10 stepped to 11, lock after 1.20 us; ss 0.856 us and ff 0.712 us with the band held | model bench, 2026-12-21 (doc/runs/model-relock.txt) |
