# Short run at ss started off frequency

## What failed

With the band chosen by the band search, the loop bench at ss picked band 15, the settling run locked with a static phase error of 0.158 ps and the model agreed within 4.48 %, but `locked` was 0 (`signoff sim signoff/lugsail.toml loop --corner ss`, 2026-12-21, commit 42e38d9, schematic). The short run counted 16 in every period and took the offset from 41.8 ps to -22.7 ps, while its pump-off free run went from 40.9 ps to -13.7 ps. The short run's last offset was therefore not below the free run's, and the control voltage ended 1.0 mV below its start although the first offset asked for a rise.

## Cause

The short run starts at the control voltage where the settling run locked, which is where the behavioural oscillator, fitted to the tuning run, gives 4.0 GHz (0.3643 V). The whole core on transistors runs 0.136 % fast there, so the free run's offset falls by 5.45 ps every reference period and passes zero after eight periods. The loop's correction adds to that drift, and after ten periods the loop is correcting back from an overshoot. The run was not started in lock in frequency, so neither the comparison with the free run nor the sign of the control movement can show the correction.

The tuning run drives ctrl through 100 ohm while C1 starts discharged behind R, which holds ctrl about 1 % below the staircase (3.5 mV at ss, worth +0.14 % of frequency). That accounts for the error at ss but not for the 0.075 % slow ring seen at tt (`doc/failures/loop-short-run.md`), so the fit alone cannot place the start within 0.1 %.

## Fix

The short run now starts where the whole core itself runs at 4.0 GHz. The free run that finds the first feedback edge also measures the ring's frequency on tap from 1 ns to 6.4 ns. The start moves once by the frequency error divided by the fitted gain at the settled voltage, and the free run is repeated there before the loop run and its pump-off free run. The bench prints the ring's frequency at the settled voltage (`short_ring_ghz_at_lock`), the corrected start (`short_ctrl_start_v`) and the frequency there (`short_ring_ghz_at_start`). The decision of the short run is unchanged.
