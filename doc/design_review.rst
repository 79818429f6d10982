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
     - ring bench prints ``kv_n_mhz_per_v`` at both window ends of every band in use, judged by the row ``kv_n_window``; model bandwidth and margin at every corner are later work.
   * - DR-2
     - The whole transistor loop needs 400 to 800 ns of simulated time at 1 to 2 ps steps, 38 to 56 minutes a corner, and a loop that never settles never ends.
     - blocks the 30-minute aim of CI
     - Every run is capped by an accepted-step count and fails when the cap is reached. The CPU rate is measured on a 20 ns slice, and the loop bench uses the two-run split.
     - ``make slice`` (``doc/runs/slice-tt.txt``); loop bench in CI with the split; ``make loop`` for the whole transistor loop, not yet run.
   * - DR-3
     - A transient trim search with a 22 ns averaging filter takes 23 to 35 CPU minutes per seed and corner.
     - blocks duty_cycle in CI
     - The duty bench measures duty at every code and the comparator's decisions on transistors, then runs the logic's search on them. One whole transient trim is a recorded make target.
     - later work (duty bench)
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
     - later work (logic cases at 0.6 and 0.9 of a band step, below band 0 and above band 15)
   * - DR-8
     - With the pump off the control node floats, and an off switch leaks 1 to 10 nA at 125 C, so C1 droops 0.1 to 0.3 V/ms.
     - blocks relock, and a false pass of the model
     - A keeper drives the control side of the hold switch to the held voltage; the relock case uses 1 ms of standby with the droop measured at that corner.
     - hold switch, keeper and preset switch are in ``lpf`` and ``cp``; hold bench and model relock case are later work.
   * - DR-9
     - Three equal 16-cycle counts accept a 1 % frequency error about half the time and a restart 180 to 570 ps out of phase every time; a stopped feedback keeps its last count.
     - risks relock and the logic rows
     - Lock also needs ``wide`` low for 48 cycles; the feedback domain answers each window with a toggle, and a missing toggle counts as zero.
     - ``wide`` output of ``pfd``; logic cases are later work.
   * - DR-10
     - The crossed return allows a static state with P equal to N where the stage gain is too low to oscillate, so power-up can stick.
     - risks lock, relock
     - ``en`` low holds stage 1 at P low and N high, so release always starts the differential mode.
     - ring bench prints ``restart`` at every corner; the supply-ramp and 20-seed restart runs are later work.
   * - DR-11
     - Ip times R is about twice the control window, so each pulse of the series R-C map drives the oscillator input past the rails, while the map's overload test passes.
     - risks relock
     - The model carries C2, the band limits and the pump's compliance, and reports control-node clipping.
     - later work (model)
   * - DR-12
     - A 3.5 mV preset error moves the phase-step trajectory by 21 ps, so agreement would measure the preset rather than the loop.
     - blocks model_agreement
     - The model starts at the frequency the transistor ring shows in its first reference period and keeps C2.
     - later work (model agreement)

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
     - open, listed in ``signoff/pending`` (``temperature-drift``); the drift budget and the model cases are later work.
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
