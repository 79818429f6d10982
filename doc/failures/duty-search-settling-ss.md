# Duty search: outputs not settled at ss

## What failed

The first run of the search duty bench at ss (commit 513ebd8, 2026-12-21 14:57 to 15:21 UTC, `doc/runs/duty-ss.txt`) stopped after 18 of the 20 seeds: in one run of a seed the period read from 0.3 of a period after the restart held one rising and two falling edges of an output, and the bench stops on a reading it cannot make (`1 rising and 2 falling edges in the period from 7.611e-11 s`).

The seeds that finished show the same thing in a milder form. Each output at a code is read once, and a later run that has the output at the same code again (the last run, or a run that another output's new code asks for) reads it again; the bench prints the largest difference as `repeat_mv`. At tt this was 0.70 mV over all 20 seeds (median of the seeds 0.23 mV), a quarter of a code's 2.9 mV. At ss the 18 seeds gave 0.29 to 10.2 mV (median 3.5 mV), where a code moves the mean by only about 2 mV (16.7 mV from code 16 to code 8 on seed 19, output 0): several codes.

## Cause

After a restart the outputs settle much more slowly at ss (125 C, slow devices, 0.665 V) than at tt. In seed 2 at ss (run 5, codes 15 and 17 to 8) the mean over one period moved from 342.9 to 337.5 mV on out4 and from 334.3 to 339.5 mV on out3 as the window's start moved from 0 to 80 ps after the restart, where the bench read it at 75 ps; in the last run, read after a whole period, out3 still moved by 0.9 mV over the next 100 ps. Over all runs, moving the window by 6 ps changes a reading by 0.002 mV (median) and at most 0.7 mV at tt (one window of 1184 could not be read after the shift), and by 0.010 mV (median) and up to 1.3 mV at ss (five of 1200 could not be read). What holds the memory has not been found. The restart sets every node as the run before left it and sets the gates and newly hung caps of the changed trim bits from bits already at the new level; at 125 C the parked trim caps leak through their off switches, so their voltages, which the restart carries over, depend on the codes before, and the levels they lead to may depend on that history as well. The staircase has the same history in another order and has not been run at ss.

A check run at ss (seed 19, build/scratch, 16:01 UTC) went from the seed's first run, every output at code 16, straight to the seed's chosen codes (8, 13, 9, 5, 8, 10, 10, 9) and ran 2.5 ns. Read over one period from 0.02 ns after the restart the means were off by up to 14 mV (out5: 322.6 against 336.4 mV); from 0.27 ns, one period later, every output was within 0.4 mV of where it stood after 2 ns, and from there the means drifted by at most 0.6 mV over 2 ns. So at ss a restart with a large code step needs about one period to settle, where the bench gives 0.3 of one; the duty printed, read one period after the last restart, is close: output 2 of seed 19, printed as 51.803 %, stood at 51.74 % after 2 ns.

## What was done

A run whose output cannot be read (not one rising and one falling edge in the period) now goes on at the same codes for another run, at most three more (commit 7699e77). At tt no reading failed, so the tt run is the same at that commit. The second ss run and the ff run use it (`doc/runs/duty-ss.txt`, `doc/runs/duty-ff.txt`).

## Settled readings

Each output is now read where it has settled (`lugsail.duty.settled_window`). Windows one period long are read from the restart on, a quarter period apart, and the reading is the first window at which a run of consecutive pairs has agreed, with no pair between that disagreed, over quarters holding both a rising and a falling edge. Two windows a quarter period apart differ only through the edges in the quarter between them, so a single pair whose quarter holds no edge would agree however far the output still has to move. Pairs agree when their mean voltages lie within a tenth of the output's code step (from its two measured codes farthest apart, at least four codes apart, and 2 mV until then) and their duties within the same amount over the output's swing. A run is 2.3 periods long (3.5 when a changed trim bit has no bit at its new level to copy its gate from), every reading may start at the restart, and an output not settled by the end of its run goes on at the same codes in a run of two periods, at most three times, after which the bench fails.

At tt the outputs often moved by 0.3 to 2 mV within the first period after a restart, and in one run of seed 4 the ring's period came out 0.14 ps short and out0's falling edges 0.7 ps apart over one period, so a restart is not free of disturbance. With the check, 71 of the 239 output runs at tt and 190 of the 374 at ss went on at the same codes, and every output settled. repeat_mv fell to 0.211 mV at tt and 0.307 mV at ss (from 0.991 and 10.231 mV), and duty_pct is 50.789 % at tt and 51.187 % at ss (signoff sim of the duty bench, schematic, commit c1a1081, 2026-12-21, `doc/runs/duty-tt.txt`, `doc/runs/duty-ss.txt`).

## Still open

The check lengthens every output run from 1.3 to 2.3 periods and adds a run of two periods for each output not settled in time. On the output buffer whose trim moves the falling edge only, with each run's windows timed by its own ring period, 17 of 199 output runs at tt and 83 of 269 at ss went on at the same codes, and every output settled (signoff sim of the duty bench from signoff/lugsail.toml, schematic, commits d338ab8 and f151087, 2026-12-22, `doc/runs/duty-tt.txt`, `doc/runs/duty-ss.txt`). The output runs are most of the bench's cost (22.68 of 33.11 CPU minutes at tt, 29.69 of 40.79 at ss). Letting an output that has not settled wait at its code while the others go on saved no run at tt and moved readings by up to 0.317 mV, so it was not kept (`doc/runs/duty-cost.txt`). What holds the memory after a restart at ss has still not been found.
