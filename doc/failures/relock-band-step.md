# Relock at tt needs a band step

## What failed

The model bench's relock case at tt locked band 10 at about 0.41 V, 0.06 V above the window centre. The 20 C drift during standby slowed the oscillator enough that the loop had to settle above the window's upper end, so the window check stepped the band to 11 and the lock flag rose about 1.2 us after standby was left, with the band changed (doc/runs/model-relock.txt, window 0.25 to 0.45 V). At ss and ff the settled voltage stayed inside the window.

## Cause

At 4.0 GHz the bands lie about 125 mV of control voltage apart at tt, so the band search can leave the settled voltage up to about 62 mV from the middle whichever band it keeps (band 10 at 0.412 V and band 11 at 0.287 V, both 62 mV off, `doc/runs/relock-placement-tt.txt`). The ring at tt slows by 1351 ppm per C between 25 C and 45 C at fixed control voltage and band, and 20 C of that needs about 69 mV at the gain of band 10. The two add to about 131 mV against a half window of 100 mV (0.25 to 0.45 V) or 130 mV (0.22 to 0.48 V).

The band choice cannot help, because the search already keeps the nearer of the two neighbours and both sit equally far from the middle. The ring's drift cannot be lowered much from its tail, because the ring is lightly starved (only the stage nmos sit on the tail, at about 0.13 V), and the stage delay sets the drift. On the tt ring at band 10 and vmid, removing the tail resistor or the lift pmos, or adding a 4-fin nmos from the tail with its gate at 0.2 V, moved the drift by under 6 % (-1480 to -1601 ppm per C from -40 to 25 C, against -1521 as drawn, `doc/runs/ring-tail-temperature-tt.txt`).

## Fix

The window was widened to 0.22 to 0.48 V in the bias divider, inside the pump's compliance at every corner (0.187 to 0.603 V at tt, 0.205 V at its tightest at ff). The ring rows stay met with it (`doc/runs/ring-window.txt`), but at tt the drift still carries band 10 to 0.4803 V, 0.8 mV past the window end of 0.4795 V (attempt 2). The relock row stays pending. The model on the same measurements, with every band table extrapolated to a window of vmid ± 0.135 V, relocks in 0.784 us with the band held, so a window of about 0.215 to 0.485 V is the next change to try. It must be measured on the ring, bias and model benches at every corner, because the ring's gain falls toward the window ends and the pump's compliance at ff begins at 0.205 V.
