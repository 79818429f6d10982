Design review
=============

The plan was reviewed before design by reviewers who took no part in it. Each fault below was shown with a failing case, and the plan was changed before any circuit was drawn. The table keeps the case, its severity, the fix and the test or run that covers it. A run marked "later work" is not built yet and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - With 16 bands of 15 % overlap over a 0.2 V window, Kv/N is about 36 MHz/V, the loop bandwidth falls to 4 to 5 MHz and the phase margin to 42 degrees at ff, and a 100 ps step needs 440 to 550 ns to settle.
     - blocks bandwidth, phase margin, lock
     - Bands of 7 to 9 % span overlapping by about half, so Kv/N is near 95 MHz/V. Kv/N is held between 65 and 130 MHz/V at both window ends of every band in use (see R2-3).
     - ring bench prints ``kv_n_mhz_per_v`` at both window ends of every band in use, judged by the row ``kv_n_window``; the model bench prints ``bw_mhz`` and ``pm_deg`` over N = 12, 14 and 16 at both window ends at tt, ss and ff.
   * - DR-2
     - The whole transistor loop needs 400 to 800 ns of simulated time at 1 to 2 ps steps, 38 to 56 minutes a corner, and a loop that never settles never ends.
     - blocks the 30-minute aim of CI
     - Every run is capped by an accepted-step count and fails when the cap is reached. The CPU rate is measured on a 20 ns slice, and the loop bench uses the two-run split.
     - ``make slice`` (``doc/runs/slice-tt.txt``); loop bench in CI with the split; ``make loop`` for the whole transistor loop, not yet run.
   * - DR-3
     - A transient trim search with a 22 ns averaging filter takes 23 to 35 CPU minutes per seed and corner.
     - blocks duty_cycle in CI
     - The duty bench drives the logic's search with transistor runs of ring, buffers and detector at only the codes the search asks for, and with each decision made by the detector on transistors. One whole transient trim is a recorded make target.
     - duty bench in ``signoff run``, row ``duty_cycle`` at tt, ss and ff; ``make duty`` for the staircase of every code.
   * - DR-4
     - The comparator offset, about 19 mV rms, makes noiseless chopped decisions stop anywhere inside it, and 46 % of seeds exceed 2 %.
     - blocks duty_cycle
     - One binary search in each chop state, keeping the middle code; 5-bit trim covering the untrimmed error plus three sigma of offset; input pair of separate devices.
     - trim and chopper are in ``outbuf`` and ``dutydet``; the duty bench with a seed whose offset exceeds 14 mV is later work.
   * - DR-5
     - At ss and 3.0 GHz one device moves a 41.7 ps interval by about 1.9 ps rms, so the worst of 160 intervals is near 5 ps against 2.5 ps.
     - blocks phase_spacing
     - Ring positions and output buffers are built of separate parallel devices.
     - structure in ``ring`` and ``outbuf``; phases bench at ss with 20 seeds is later work.
   * - DR-6
     - The divider input loads p0 alone, a systematic spacing error of the order of the limit, which an ideally driven bench hides.
     - risks phase_spacing, duty_cycle
     - An identical tap buffer on every phase node, only p0's used; every bench loads a block with its real neighbours.
     - structure in ``ring``; ring and loop benches load the ring with eight real output buffers and the real divider; phases bench is later work.
   * - DR-7
     - Short counts and a one-sided binary search can leave the loop at 0.18 or 0.52 V, outside the control window, and band 0 is never measured.
     - risks lock, static_phase_error, relock
     - 256-cycle windows, comparison of the two neighbouring bands, a failure flag when neither end band brackets the target, and a band step whenever the settled control voltage leaves the window.
     - logic bench cases at 0.6 and 0.9 of a band step above band 10, below band 0 and above band 15 (failure flag, no lock), and the window check's band step after a standby with 80 C of drift.
   * - DR-8
     - With the pump off the control node floats, and an off switch leaks 1 to 10 nA at 125 C, so C1 droops 0.1 to 0.3 V/ms.
     - blocks relock, and a false pass of the model
     - A keeper drives the control side of the hold switch to the held voltage; the relock case uses 1 ms of standby with the droop measured at that corner.
     - hold switch, keeper and preset switch are in ``lpf`` and ``cp``; the pump bench measures keeper error and droop at both window ends from the held operating point, and the model bench's relock case uses the droop measured at its corner. The relock row is missed at tt, where the drift needs a band step (listed in the pending list).
   * - DR-9
     - Three equal 16-cycle counts accept a 1 % frequency error about half the time and a restart 180 to 570 ps out of phase every time; a stopped feedback keeps its last count.
     - risks relock and the logic rows
     - Lock also needs ``wide`` low for 48 cycles; the feedback domain answers each window with a toggle, and a missing toggle counts as zero.
     - ``wide`` output of ``pfd``; logic bench cases with 0.5 % and 1 % frequency error and a standing 500 ps phase error (no lock) and a stopped feedback (lock falls).
   * - DR-10
     - The crossed return allows a static state with P equal to N where the stage gain is too low to oscillate, so power-up can stick.
     - risks lock, relock
     - ``en`` low holds stage 1 at P low and N high, so release always starts the differential mode.
     - ring bench prints ``restart`` at every corner; the restart bench starts ring and dividers from the enable and from a 2 ns supply ramp under 20 mismatch seeds (row ``restart_failures``), met at tt, ss and ff; the crossings are listed in the pending list.
   * - DR-11
     - Ip times R is about twice the control window, so each pulse of the series R-C map drives the oscillator input past the rails, while the map's overload test passes.
     - risks relock
     - The model carries C2, the band limits and the pump's compliance, and reports control-node clipping.
     - model bench: the map's only fixed point, its overload margin, and a 2 ns pulse that must report clipping at every corner (``clip_2ns``); ``tests/test_loopmodel.py``.
   * - DR-12
     - A 3.5 mV preset error moves the phase-step trajectory by 21 ps, so agreement would measure the preset rather than the loop.
     - blocks model_agreement
     - The model starts at the frequency the transistor ring shows in its first reference period and keeps C2.
     - loop bench prints ``agreement_pct`` with the model started at the ring's first-period frequency; ``make loop-preset-offset`` starts the transistors 5 mV off the preset and must move it by under 5 points.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - Calibrated at -40 C and warmed to 125 C without standby, the ring drifts further than the 2 % left between the nearest band and the window end, and nothing steps the band while the loop is locked, so the control node leaves the window and lock can be lost.
     - risks lock over temperature
     - The ring's drift over the full temperature range must fit inside the control window, compensating the starving bias where needed, and the model gets a case that calibrates at one temperature end and stays locked to the other, in both directions.
     - The sequencer repeats the window check every 256 cycles while running and steps the band when ctrl leaves the window, so the loop follows the drift by single band steps, each a relock. The model bench's drift cases carry the loop across the range both ways at tt, ss and ff, 3 or 4 band steps each, the longest relock 0.508 us (``doc/runs/drift-running.txt``, model), and the logic bench's ``drift_up`` and ``drift_down`` fail on a sequencer without the running check. The drift budget of the ring itself (design review, finding RC-5) is later work.
   * - R2-2
     - ``spe_ps`` as a signed mean lets a loop that settles with the feedback 40 ps early pass a row that has only a maximum.
     - false pass of static_phase_error
     - ``spe_ps`` is the magnitude of the mean offset.
     - unit test with the feedback early and late by the same amount (``tests/test_measure.py``).
   * - R2-3
     - At ff with Kv/N at the permitted 55 MHz/V, crossover falls to 26.9 Mrad/s and the phase margin to about 48.5 degrees.
     - risks phase_margin
     - Kv/N is held at 65 MHz/V or more at both window ends; bandwidth and margin are to be reported at both window ends for every N and corner.
     - row ``kv_n_window`` on the ring bench; margin at both ends is later work (model).

Review of the first loop
------------------------

After the first loop closed at tt, its netlists, benches and sign-off configuration were read again, once for the circuits and once for how figures are measured and judged. The bias and pump were also run alone at tt, from a supply ramp and from the loop bench's initial conditions. Where a repair is still being built, the entry says so, and the item stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV-1
     - The short whole-transistor run started with ``uic`` and no initial condition on the supply, so the 1 pF capacitors to vdd in ``bias`` and ``cp`` jumped with it. The bias gate went to 1.03 V and the mirror current fell from 13.2 uA to 34 nA within 50 ps, and the only pull-down needed about 150 ns to recover, against a 42 ns run.
     - blocks lock_typical
     - Every whole-core run gives the supply and logic nodes their initial conditions, and the bias has a start-up path that brings its current up within 20 ns from any state.
     - bias bench from a supply ramp, an enable and no current at tt, ss and ff (row ``bias_start``), and ``make bias-no-start``, which must miss the row; the short run prints the bias line's range and refuses lock outside 10 % of its operating point. The crossings are not run yet.
   * - RV-2
     - The settling run counted as settled when the phase error was steady, whatever its size, so an open loop holding the 100 ps shift passed. The short run accepted any control movement of the right sign, so a dead pump on a slightly fast ring passed.
     - false pass of lock and lock_typical
     - Settled only with equal counts, a mean offset within 15 ps and less than 2 ps peak to peak over the last 16 reference cycles. The short run's last offset must be smaller than that of a pump-off free run from the same start over the same reference edges, carried on at its last feedback period after its third feedback edge, the filter must move by at least half the charge of the nominal pump, and the bias line must stay in range. ``spe_ps`` is printed only for a settled loop, and a reference period with two feedback edges is an error.
     - ``make loop-pump-off``, which must print ``locked = 0``; lock thresholds, window, free-run comparison and extra feedback edges in ``tests/test_measure.py``; the short-run decision on synthetic runs (live pump, pump off, dead pump on a drifting ring) in ``tests/test_loop_bench.py``; loop bench at tt.
   * - RV-3
     - ``power_mw`` was averaged in the short run in which the bias had collapsed, and was shown as met.
     - false pass of power
     - Power is printed only from a short run whose count, correction, charge, bias and free-run comparison are right, and from the whole run only when it locks with the bias in range. The logic's share is added once the logic exists.
     - ``tests/test_loop_bench.py`` (a collapsed bias withholds the figure); loop bench at tt. The logic's share waits for the flow's power figure and is not added yet.
   * - RV-4
     - ``div678`` is a Johnson counter without self-correction. Divide-by-8 has a second loop in which fb falls three times in 8 clocks, and divide-by-6 one in which fb toggles every clock, so a standby or a runt edge can leave the loop locked at a wrong ratio.
     - blocks lock and relock
     - Self-correcting feedback for divide-by-6 and divide-by-8, and ``rstb`` held low while the ring is stopped.
     - div678 bench from each of the 16 states at ratios 6, 7 and 8 at tt, ss and ff (row ``div678_starts``), and ``make div678-plain``, which must miss the row on a copy without the correction; ``rstb`` low while the ring is stopped in the logic bench's standby cases.
   * - RV-5
     - ``pump_en`` low parks the source gate at vdd and pulls the bias line low, so on enable the source lags the sink by about 250 ns, and the keeper dies with it.
     - risks lock and relock
     - ``pump_en`` steers both currents into the dummy branch with bias, amplifier and keeper running, standby never uses it, and the logic waits for the bias before the pump acts.
     - pump bench enable case at tt, ss and ff (row ``pump_enable``); ``make loop-pump-off`` keeps the bias line at its operating point with the pump disabled; the logic raises ``pump_en`` only after the bias wait (logic bench); the model bench's relock case.
   * - RV-6
     - The preset hangs C1 and C2 on ``vmid`` (about 14 kOhm), which falls to about 44 mV on a discharged filter and takes 1.5 us (2.1 us at ss) to settle to 1 mV, longer than a 256-cycle count.
     - risks lock and the band search
     - A preset source of low impedance that the bias does not depend on, or a sequencer wait that covers the settling at ss.
     - A follower drives ``vmid`` and a second preset switch reaches C1. Pump bench preset case at tt, ss and ff (row ``preset_settling``, 517 ns at ss); the logic's default preset wait of 2.56 us and its ss preset case in the logic bench.
   * - RV-7
     - At 0.25 V on ``ctrl`` or ``held`` the replica pair's tail keeps about 10 mV and the keeper about a quarter of its current, so pump mismatch and droop may reach their limits.
     - risks static_phase_error and relock
     - Measure matching and droop at 0.25 V at ss and at the slow and cold crossing, and use complementary input pairs if either misses.
     - pump bench across 0.25 to 0.45 V at tt, ss and ff (row ``pump_matching``; 0.47 % at ss, 4.16 % at ff), keeper error and droop at both window ends from the held operating point. Complementary pairs were not needed. The slow and cold crossing is not run yet.
   * - RV-8
     - ``make loop`` and ``make slice`` piped into ``tee`` under ``/bin/sh``, so a failed bench exited 0.
     - false pass of recorded runs
     - The Makefile runs recipes under bash with ``pipefail``, and the pump-off check accepts only a printed ``locked=0``, not ``settling_locked=0``.
     - ``tests/test_makefile.py`` runs every piped target and ``make blocks`` on a stand-in sign-off command that fails, and each must fail.
   * - RV-9
     - The pending list said the benches ran at tt only, while the ring ran at all three corners and the loop bench ran at ss and ff with no figure stated. Missing block benches and the MISMATCH switch of ``make blocks`` were not listed.
     - pending list untrue
     - Each pending reason states what the bench gave at tt, ss and ff and names the run. Every missing block bench is listed, and ``make blocks MISMATCH=1`` passes the switch to the bench, which fails plainly while it has no mismatch case.
     - the pending list and the recorded runs; ``tests/test_spice.py`` (a bench without a mismatch case refuses one)
   * - RV-10
     - Unit tests missed a division by the faster band's span and bands out of order in ``overlap_pct``, the lock thresholds and window, the static phase error window, the tuning fit's coefficients and root choice, unsorted marks and a NaN edge, and the Kv/N arithmetic sat untested in the ring bench.
     - false pass of several rows
     - Known-answer tests straddling each threshold, spans of unequal size in both orders, and the Kv/N arithmetic moved into the measurements.
     - ``tests/test_measure.py``
   * - RV-11
     - The highest band reaches 4.136 GHz at ss, a margin of 3.4 %, before doubled wire loads and the slow and cold crossing.
     - risks range_high
     - Measure both, and widen the bank until 4.0 GHz holds with margin at every crossing and at doubled wire loads.
     - later work (ring bench at the crossings and in the wire-load run)

Review of the control-window change
-----------------------------------

The control window was widened from 0.25 to 0.45 V to 0.22 to 0.48 V in the second attempt at the relock row. The change was reviewed afterwards by a reviewer who took no part in it, from the requirements, the plan and the recorded runs, with about 8.5 CPU minutes of ngspice (pump sweeps, bias and keeper operating points, a ring slope sweep at ff, ring band tables at ss and 0.665 V at -40 and -20 C, a comparator ramp) and the loop model on the recorded parameters.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RW-1
     - At ff the ring in band 7 runs at 4.0 GHz with ctrl at 0.331 V, where Kv/N is 136 to 141 MHz/V, with a peak of 144 MHz/V near 0.36 V against 98 and 101 MHz/V at the window ends. The sampled loop gives 15.7 MHz at the lock point and 16.4 MHz at the peak, over the 15 MHz limit, while the model bench judged only the window ends (11.76 MHz).
     - blocks bandwidth at ff
     - The model bench now also takes the gain from slopes at 0.29, 0.35 and 0.41 V in every band in use and judges bandwidth and phase margin at all five. Ip·R is lowered by 15 % through the zero resistor (8.5 to 7.2 kOhm) rather than rset, so the pump current stays and relock at ss goes from 0.864 to 0.832 us, where the same cut through rset gives 0.872 us in the model (Attempts at bandwidth, attempt 1).
     - model bench ``bw_mhz`` and ``pm_deg`` at tt, ss and ff (commit 56b31ee, 2026-12-21, model): 7.50 to 11.15, 5.88 to 8.82 and 10.07 to 14.20 MHz, at least 59.77, 61.72 and 56.52 deg, the tt figures printed before that run's time-out in the jitter estimate, so tt is to run again; ``tests/test_model_bench.py`` (a peak inside the window is found, a falling band is refused).
   * - RW-2
     - At tt band 10 settles at 0.4118 V and drifts to 0.4803 V, 0.8 mV past vhi, so the band steps and lock comes after 1.208 us. The change does not fix relock.
     - blocks relock at tt
     - None yet; three attempts are recorded and the row is pending. The bench keeps printing ``relock_stepped_us``, because a relock with a band step lies outside the row's conditions.
     - model bench relock case at tt.
   * - RW-3
     - At ss, 0.665 V and -40 C the divider gives 0.2089 to 0.4559 V. Band 11 reaches 3.9816 GHz at vhi at -20 C, so a 20 C drift after calibration needs about 0.468 V and the band steps.
     - risks relock at a crossing
     - Proposed and not made: raise only the upper end to 0.714 of vdd (divider 15.6k, 12.0k, 10.4k, 17.6k), after measuring Kv/N at 0.525 V at ff.
     - none yet; the model's relock case is not run at the crossings.
   * - RW-4
     - The bias is ratiometric (vlo and vhi of 0.208 and 0.455 V at 0.665 V, 0.231 and 0.504 V at 0.735 V), while the ring and pump benches measure at the fixed 0.22 and 0.48 V. At ff the real upper end has Kv/N of 88.1 MHz/V, not the recorded 101.6.
     - none, every row holds where checked
     - Not made: take vlo and vhi from the bias at each corner in the ring and pump benches, as the model bench does.
     - ring and pump benches.
   * - RW-5
     - The recorded pump figures predate the move of the pump bench to the new window.
     - none
     - The pump bench measures at 0.22, 0.35 and 0.48 V since then and runs in CI.
     - pump bench ``pump_matching``.
   * - RW-6
     - At the low window end the hold switch adds 3.8 kOhm to R at ss and -40 C and 0.98 kOhm at ff, which the model leaves out. The bandwidth at that end rises from 7.5 to 10.4 MHz at the crossing and the phase margin stays at 63 degrees.
     - none
     - None; a transmission gate or the measured switch resistance in the model's R would remove the difference.
     - none.
   * - RW-7
     - The detector bench checked the window comparison at 0.25 and 0.45 V after the change.
     - none, the comparator decides at 0.209 V at ss and -40 C
     - The detector bench takes the window from the same constant as the other benches.
     - dutydet bench ``dutydet_window``.

Review of the corners
---------------------

The corners' netlists, logic, model and records were read by one reviewer as a PLL designer, with runs of the logic bench's relock case in Icarus and an operating point of the ring in standby at three corners. The fixes below were built afterwards. A finding whose fix is not complete stands in ``signoff/pending`` with its figure and attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RC-1
     - At standby exit div678 was released by ``rstb`` on a reference rising edge, so its first fb fall came near the next reference rising edge, half a reference period from the falling edges the detector compares. The model restarted fb in phase, so it disagreed with the chip on relock by -56 to +96 ns.
     - model disagrees with the chip on relock
     - ``ring_en``, ``div_en`` and ``rstb`` now rise on reference falling edges, from two falling-edge flip-flops of the sequencer, so the first fb fall lands on a falling edge less the divider's cleared state (about one div2 period). The model clears fb while ``rstb`` is low and gives the first fb rise and fall at the delays the div678 bench measures at the same corner.
     - div678 bench, row ``restart_error`` (at most 400 ps): +263.0 / +239.2 / -277.3 ps at N = 12 / 14 / 16 at tt, worst +285.9 at ss and -292.5 at ff (commit 8d50bdf, ``doc/runs/div678-restart.txt``, schematic), worst 309.3 ps with doubled wire loads; planted case ``tests/cases/divider-release-rising.patch`` misses it at 2524.9 ps (``make divider-release-rising``); logic bench case ``restart_timing`` (model within 5 ps of the netlist); model relock 0.928 us at ss and 0.784 us at ff (``doc/runs/model-restart.txt``).
   * - RC-2
     - The window check selected ctrl onto the duty comparator's shared 40 kOhm and 200 fF section, so about 26 fC left the filter at each check.
     - blocks relock; false pass of the model
     - The window ends have comparators of their own, and ctrl reaches only their gates through 20 kOhm and 25 fF. That series load stays on ctrl and is carried in both models (``rw``, ``cw``).
     - dutydet bench, row ``ctrl_kick`` (at most 1 mV), a window check on pump, filter, bias and detector against a quiet copy in the same run: 0.2455 / 0.1870 / 0.3580 mV at tt / ss / ff and 0.18 to 0.35 mV at the four crossings (``doc/runs/dutydet-kick.txt``, schematic); planted case ``tests/cases/window-on-section.patch`` misses it at 10.941 mV (``make window-on-section``).
   * - RC-3
     - A trim code moved an output's rising edge.
     - spoils phase spacing in use
     - The output buffer's trim moves the falling edge only.
     - outbuf bench; the rising-edge spacing at the chosen codes is later work (``signoff/pending``).
   * - RC-4
     - ``kv_n_window`` was judged at the window ends, where the tuning curve is flattest, and Kv/N reached 145 MHz/V inside the window at ff.
     - false pass of ``kv_n_window``
     - The ring bench now takes the least and the largest 20 mV slope at 0.22, 0.285, 0.35, 0.415 and 0.46 V in every band in use. The curve peaked because the control nmos on the tail node lost its headroom above about 0.37 V while the lift's gain faded (``doc/failures/ring-gain-peak.md``). The control nmos now drives a pmos diode and reaches the tail through a 1:1 pmos mirror and a 4:15 nmos mirror, with a 5-fin lift and a 2.4 kOhm tail resistor, so the peak inside a band is at most 1.32 times its least slope. The model bench judges bandwidth and phase margin at the window ends and at three inside points, and the zero resistor is 6.8 kOhm.
     - ring bench ``kv_n_mhz_per_v``: 90.99 to 108.83, 76.50 to 102.96 and 102.61 to 122.75 MHz/V at tt, ss and ff (commit e92cf91, ``doc/runs/ring-window-mirror.txt``, schematic), met; with doubled wire loads 69.07 to 125.39 MHz/V; missed at the crossings ff_slow_rc (140.59) and ss_fast_rc (59.20), where the tail resistor follows the passive spread (pending row corners); three attempts in Attempts at kv_n_window. Model bench on that ring: bandwidth 7.889 / 5.642 / 11.761 MHz and phase margin 59.25 / 60.06 / 54.59 deg at tt / ss / ff over N = 12, 14, 16 and the five gain points (``doc/runs/model-mirror.txt``, model).
   * - RC-5
     - The ring drifts about 1500 ppm/C at tt while the bands step by about 5.5 %, so half a step and 20 C of drift fill the window, and relock misses at tt.
     - blocks relock at tt
     - The ring bench prints ``drift_ppm_per_c`` and ``window_use_pct``, judged by the row ``window_use`` (at most 80 %). Five attempts at the tail, the loads and the tuning curve left the drift between -1284 and -1519 ppm/C at tt, because it sits in the stage devices on the rails (``doc/failures/ring-window-drift.md``). The flatter tuning curve of RC-4 gives the bands 4 to 6 % less span over the window, so window use rose, and the row stays pending.
     - ring bench: window use 116.17 / 105.55 / 100.18 % at tt / ss / ff on the mirrored tail (commit e92cf91, ``doc/runs/ring-window-mirror.txt``), against 107.85 / 99.07 / 95.18 % before it; planted case ``tests/cases/ring-tail-half.patch`` at 147.9 %; model relock 0.816 / 0.912 / 0.784 us at tt / ss / ff with the band held (``doc/runs/model-mirror.txt``, model), met at tt because the search takes band 11, whose drift runs toward the lower end, not because the drift fits the window (Attempts at relock, attempt 4). After a band step the sequencer now waits in CLOSE for the new band's lock, not the flag left from the band before (``tb/step_tb.sv``, ``tests/test_step_bench.py`` with the planted ``tests/cases/close-stale-lock.patch``, ``doc/failures/drift-standby-window-check.md``).
   * - RC-6
     - In standby the ring drew 405 uA at tt, because the holds fought a stage pull-up and a stage pull-down.
     - defeats standby
     - Every held state of a ring with powered latches leaves one stage pull-up and one stage pull-down fighting, so each stage pair now has its own pmos header and nmos foot, the lift pmos is switched off, and every phase is held at the level the latches agree with.
     - standby bench (the whole core on transistors in the sequencer's STANDBY state), rows ``standby_ring`` (5 uA) and ``standby_core`` (240 uA): the ring 0.066 / 1.86 / 0.021 uA and the core 148.2 / 118.5 / 206.0 uA at tt / ss / ff (``make standby``, commit 74e3a6a, ``doc/runs/standby.txt``, schematic), also run at the four crossings and with doubled wire loads; ``make restart CORNER=tt`` on the gated ring, 0 of 40 failures (worst start 0.312 ns); planted case ``tests/cases/ring-standby-fight.patch`` misses both at 394.77 and 543.06 uA (``make standby-fight``, ``doc/runs/standby-fight-tt.txt``).

Lesser findings of the same review:

- The filter's hold switch is now a transmission gate (240-fin pmos, 16-fin nmos). At vlo and ss -40 C it measures 474 ohm against 3541 with the pmos alone (``make hold-switch``, ``doc/runs/hold-switch-ss_cold.txt``, schematic). Its nmos gate leaks into C1 in standby, so the droop at the upper window end rose to -3.54 / -6.08 / -7.53 V/s at tt / ss / ff (pump bench), which the model bench takes from the same runs.
- ``pump_en`` is low while the preset holds ctrl at wake, and rises when the loop closes. The logic bench case ``standby_preset`` checks that ``pump_en`` and ``preset`` are never high together.
- The keeper's offset enters the model as a step of ctrl at hold release (``keeper_lo``, ``keeper_hi``), and the model's band tables have three points a band (``vlo``, ``vmid``, ``vhi``) (``doc/model.md``).
- The duty search's rounding and the loop bench at N = 12 and 14 are later work.

Review of the relock path
-------------------------

The design after the standby and relock work was read again as a PLL designer reads it, and the CI run of 98420f7 was repeated on a clean clone. Cases the project had not run were added: the model's relock case at N = 12 and 14 and with the ring's frequency scaled between the corners, and the model bench at the crossings. The fixes below were built afterwards. A finding whose fix is not complete stands in ``signoff/pending`` with its figure and attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR-1
     - With the model ring's frequency scaled by 0.96 to 1.04 (a die between the corners), the relock case stepped the band after standby at tt at 0.96, 0.97 and 1.02 and at ff at 0.98, and the lock flag came 1.408 to 1.488 us after wake. The relock row was judged at the corner points alone. The cause was window_use at 100 to 116 %, the drift sitting in the stage pull-ups and latches on the rails.
     - relock missed on a share of dies
     - Both edges of every stage now run on currents. Each stage pair's header mirrors a bias whose current rises with temperature (an nmos below its zero-temperature point beside a long device whose current falls), so the drift at the window middle fell from -1532 / -954 / -1658 to 433 / 384 / 380 ppm/C at tt / ss / ff. The bias is built of many separate devices, because one device's 12 mV offset moved the whole ring by a fifth (``doc/failures/ring-bias-seed-spread.md``). The model bench runs the relock case over the scale sweep toward tt from each corner and at N = 12 and 14, and a band step in any run leaves the row unmeasured.
     - ring bench ``window_use`` 64.91 / 67.93 / 59.14 % at tt / ss / ff and 65.83, 59.12 and 67.69 % at ff_hot_low, ff_slow_rc and ss_fast_rc, missed at ss_cold with 97.65 % (pending row ``corners``) (spec run of commit 8297a77 and ``make crossings-ring``, schematic); model bench relock over the sweep 0.856 / 0.960 / 0.784 us at tt / ss / ff, band held on every die (spec run of commit 8297a77, model), 0.968 and 0.784 us at ss_cold and ff_hot_low (``make crossings-model``); planted case ``tests/cases/ring-drift-fixed.patch`` misses window_use at 94.45 % at tt (``make ring-drift-fixed``)
   * - RR-2
     - The model bench had not run at the crossings. At ss_fast_rc phase_margin was 43.31 deg and relock stepped the band, at ff_hot_low phase_margin was 49.03 deg. The bias current follows the ideal resistor, so Ip·R and the bandwidth stay while the zero 1/(R·C1) rises as R and C1 both fall 20 %. kv_n_window missed at ff_slow_rc (140.59 MHz/V) and ss_fast_rc (59.20), because the ideal tail resistor set part of the gain.
     - phase margin and relock missed at crossings the ranges allow
     - The filter is 8.2 kOhm, 10 pF and 0.25 pF, so R·C1 is 1.2 times its former value and the crossover stays above the zero at the fast passives (``doc/failures/loop-zero-passive-spread.md``). The ring's tail resistor is a 3-fin nmos. ``make crossings`` runs the model bench too.
     - model bench at the four crossings on the current-fed ring: phase margin at least 56.04 deg (ss_fast_rc), bandwidth 6.761 to 12.569 MHz, relock 0.784 to 0.968 us (``make crossings-model``, ``doc/runs/crossings/model-*.txt``, model); ring bench kv_n_window 74.10 to 123.82 MHz/V at the four crossings (``doc/runs/crossings/ring-*.txt``, schematic); on the former ring the filter change alone gave 51.78 deg at ss_fast_rc
   * - RR-3
     - With doubled wire loads the top band reached 4.0244 GHz at ss only at 0.48 V, so the model and phases benches stopped at ss.
     - range margin 0.6 % at the slow corner
     - The current-fed ring has smaller fixed varactors and headers sized for 4.2 GHz at ss with doubled wires.
     - ring bench with doubled wire loads: fmax 4.3909 GHz at ss (``doc/runs/ring-window-current-fed.txt``); on the ring with its split bias the model bench completes at ss with doubled wires (relock 0.984 us, bandwidth at least 7.265 MHz) and so does the phases bench (``doc/runs/wireload/``, schematic and model)
   * - RR-4
     - The README had grown to 56 KB of run history.
     - documents
     - The README holds the design, the results of the last CI run, the commands and targets with their cost, sign-off and layout. Bench methods are in ``doc/benches.md`` and runs outside CI in ``doc/runs/history.md``.
     - README under 12 KB
