# Relock at tt needs a band step

The model bench's relock case at tt (doc/runs/model-relock.txt, model with schematic block parameters) locked band 10 at about 0.41 V, 0.06 V above the window centre. The oscillator at tt falls 1304 ppm per C at fixed control voltage and band, so the 20 C of drift during standby lowers it by 2.6 %. With Kvco near 1.75 GHz/V in band 10 the loop must then settle near 0.47 V, outside the 0.25 to 0.45 V window. The window check stepped the band to 11 and the lock flag rose 1.20 us after standby was left, with the band changed. At ss (0.856 us) and ff (0.712 us) the settled voltage stayed inside the window.

Cause. With bands overlapping by about half, the band search can leave the settled voltage up to a quarter of the window (50 mV) from its centre, while 20 C of drift at the tt drift rate needs about 59 mV. The window cannot absorb the drift in the worst placement.

Fix, not yet made. Either the oscillator's drift must fall below about 1100 ppm per C (a bias for the ring that rises with temperature), or the band choice must place the settled voltage nearer the centre than a quarter window. Until then the bench prints the time under `relock_stepped_us` and no `relock_us`, because the row holds the band, and the row stays in the pending list.
