# Benches

Every bench is a command that `signoff` runs at a corner. It writes its decks from the netlists that `signoff` gives it, runs ngspice with one thread, measures, and prints its figures as `name = value`. A bench exits non-zero when a run fails or a measurement cannot be made. This page describes how each bench measures. The figures of the last CI run are in the README and `doc/datasheet.md`, and older runs in `doc/runs/`.

## How the loop is verified

The whole transistor loop (1369 devices when the slice was run, before the bias's start-up path added five) runs at 0.436 CPU minutes per simulated nanosecond at tt (`make slice`), so a 100 ps step settling over 400 ns would take about 175 minutes a corner. The loop bench in CI therefore uses the two-run split. The settling run closes transistor detector, pump, filter and bias around a behavioural oscillator and divider (`benches/standin/vcodiv.sp`), whose tuning curve is fitted to a transistor run of the whole core at the same corner, in the band that the logic's band search picks there. The short run puts the whole loop on transistors for ten reference cycles, started near lock with the reference leading by 50 ps, and checks that every reference period holds 16 oscillator periods and that the control voltage moves to cancel the offset. `locked` is 1 only when the settling run locks (equal counts, a mean offset within 15 ps and a phase error moving less than 2 ps peak to peak over the last 16 cycles) and the short run counts right, shrinks the offset with a control voltage moving the right way, moves the filter capacitor by at least half the charge the nominal 50 uA pump should have delivered over its pulses, and keeps the bias line within 10 % of its operating point. `spe_ps` is printed only for a settled loop, and `power_mw` only from a short run whose count, correction, charge and bias are right. The whole-core runs start without an operating point, from initial conditions on the supply, the logic levels, the held ring and the operating point of bias, pump and filter. `make loop-pump-off` runs the same bench with the pump disabled in the short run, the case the decision must refuse. `make loop` runs the whole transistor loop from the 100 ps shift and records its figures in `doc/runs/`. Every run is capped by a count of accepted time points and fails when the cap is reached.

The bench picks its band at each corner as the logic will. Transistor runs of the whole core measure the ring with the preset switch holding ctrl at vmid, each frequency becomes the count of a 256-cycle reference window at N = 16 (256 at 4.0 GHz), and `rtl/band_search.sv` runs on those counts in Icarus (`tb/band_tb.sv`, `lugsail.logicsim.band_search`). A band is measured only when the search first asks for it, which is four to six bands, and the chosen band is printed as `preset_band`. The short run starts at the control voltage where the whole core runs at 4.0 GHz. A pump-off free run from the settled voltage of the settling run measures the ring on tap, and the start moves once by the frequency error over the fitted gain (`short_ring_ghz_at_lock`, `short_ctrl_start_v`, `short_ring_ghz_at_start`). The settling run uses a 5 ps step and is repeated whole at 2 ps when ngspice stops it for a time step too small, as the detector's reset edge does at ff (`settling_step_ps`).

The short run is also judged against a free run with the pump disabled from the same start, and `locked` needs the short run's last offset to be smaller than the free run's at the same reference edge. That free run is the one that places the reference, made 3.2 reference periods long. Its feedback edges are measured against the short run's reference edges and carried on past the third at its last feedback period (`short_free_offset_last_ps`), because with the pump disabled the reference does not reach the ring. At tt, ss and ff this comes within 0.34 ps of a ten-cycle pump-off run under the reference, and adds 6.4 ns of whole-core run in place of its 46 ns (`doc/runs/loop-cost.txt`). A reference period that holds two feedback edges is an error, not an offset. With the pump disabled (`make loop-pump-off`) the short run is its own free run, and the bench gives `locked` = 0. Every bench prints `cpu_minutes`, the CPU time of the script and of its finished ngspice runs from the system's account.

The model bench measures the blocks at its corner (band tables at both window ends and vmid, gain at both window ends and at three points inside, pump currents and compliance, detector and divider delays, the divider's restart delays at standby exit, hold leakage, the keeper's offset, the load of the detector's window inputs on ctrl, band tables at -40 C, 125 C and 20 C from the corner, preset and bias times, duty and comparator offset), writes them to a parameter file, and runs the Python loop model (`lugsail/loopmodel.py`, `doc/model.md`) and the relock and temperature-drift cases of the real logic around the SystemVerilog real-number model (`doc/logic.md`). The loop bench compares the same Python model with its settling run. With the 6.8 kOhm zero resistor on the gated ring the model bench gives a bandwidth of 7.250, 5.406 and 13.799 MHz, a phase margin of 57.99, 59.46 and 53.64 deg and a relock of 0.816, 0.912 and 0.784 us with the band held at tt, ss and ff, and a jitter estimate of 2.395 ps at tt (`signoff sim signoff/lugsail.toml model`, one corner at a time, commit 0fcfdbc, 2026-12-22, model with schematic block parameters, `doc/runs/model-tt.txt` and the like).
The pump bench measures the reference spur of the locked loop at 4.0 GHz. It runs the ring, loaded as in the ring bench, at 0.25, 0.35 and 0.45 V in the band that the search settles in for 4.0 GHz at that corner (11, 15 and 7 at tt, ss and ff, taken from the ring bench's band tables of the ring gated in standby), and a quadratic through the three gives the control voltage for 4.0 GHz and the oscillator's gain there. Detector, pump, filter and bias then run from that control voltage with the reference and the feedback driven through 1 kOhm. A run with the edges together gives the net charge that a period leaves on the filter, and the feedback is moved until the charge is within 0.1 ps of pump current (the locked state, one more step on the measured slope at most). The control voltage of the locked run is fitted over two reference periods with an offset, a ramp and 32 harmonics, and `spur_dbc` = 20 log10(Kvco·A1/(2·fref)) is the first sideband of narrow-band FM from the amplitude A1 at 250 MHz (`spur2_dbc` and `spur3_dbc` from the next two harmonics). The standby droop of the pump and model benches comes from one standby transient without shunts (`blocks.hold_leakage`, `doc/failures/hold-droop-shunt.md`).

## Detector and div2 benches

The detector bench drives reference and feedback through 1 kohm with 20 ps edges at 250 MHz, with the pump and bias as the detector's load. It runs 25 reference cycles whose phase errors go from 0 to 300 ps of both signs. The reset delay is the overlap of UP and DN at zero error, the skew compares the reference edge to UP rise with the feedback edge to DN rise, and the gain is the net on time against the phase error, so a dead zone shows as a gain near 0. Wide is judged by the width of each cycle's pulse. The div2 bench drives div2 and div678 (divide by 8) from a tap buffer fed through 1 kohm, counts tap rises in every output interval over a sweep of 2.5 to 14 GHz, 16 cycles a step, and checks the enable at 4 GHz. The CPU minutes were 1.8 to 2.0 (pfd) and 1.4 to 1.5 (div2) a corner. A detector run that stops with a time step too small goes again at 1 ps, which would add about 5 minutes; none of the runs above needed it. The wide row was met after five of the eight stages of the detector's width delay were made 20 nm long (`doc/attempts/pfd_wide.md`). The pump bench was rerun at tt on the changed detector, and only its droop moved, by 0.6 %. The loop and model benches, which include the detector, were not rerun after the change.

## Ring window

The ring bench sweeps all 16 bands at both window ends and picks the bands in use, the ones a search settles in for 3.0, 3.5 and 4.0 GHz. Each band in use then runs beside the others with 20 mV steps from 0.22, 0.285, 0.35, 0.415 and 0.46 V and its two neighbours at 0.35 V, and the same bands run at 0.35 V with the corner moved 20 C up and down where the move stays inside -40 to 125 C. `kv_n_mhz_per_v` prints the least and the largest of those slopes divided by N, `drift_ppm_per_c` the worse drift, and `window_use_pct` half the largest step to a neighbour plus the 20 C drift as a share of half the band's span over the window, in the worst band in use (`lugsail/ringwindow.py`).

Both edges of every ring stage run on currents. The headers are pmos mirrors of a diode that carries a current rising with temperature (nmos devices whose gates sit on a diode stack at about 0.37 V, below their zero-temperature point) beside long devices whose current falls with it, so the rising edges gain current as the stage devices lose drive. The control nmos still reaches the tail through a 1:1 pmos mirror and a 4:15 nmos mirror beside a lift pmos, and sets the falling edges and the gain. The former 2.4 kOhm tail resistor is a 3-fin nmos, so the passive spread no longer moves the gain. The reference, its diode and each header are built of many separate devices, because each device carries its own 12 mV offset and a reference of single devices spread the ring's frequency by 6.5 % rms over the seeds (`doc/failures/ring-bias-seed-spread.md`). In standby the headers' gate is pulled to vdd and the bias is switched off. A kick capacitor, empty in standby, brings the headers' gate near its operating point as en rises (`doc/failures/ring-bias-start.md`). The design deck `benches/design/ring_temperature.py` runs one band of the ring over -40, 25 and 125 C, and its runs behind the choice are in `doc/runs/ring-drift-choice.txt`. The ring bench in the spec run of commit 8297a77 (2026-12-23, schematic) gave:

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| fmin_ghz, fmax_ghz | 2.5868, 5.7277 | 2.1599, 4.5164 | 2.8694, 7.0390 | at most 3.0, at least 4.0 GHz |
| overlap_pct | 38.00 | 47.07 | 30.11 | at least 10 % |
| kv_n_mhz_per_v | 87.38 to 114.13 | 80.09 to 119.95 | 91.29 to 122.26 | 65 to 130 MHz/V |
| drift_ppm_per_c | 433.3 | 383.5 | 380.3 | none |
| window_use_pct | 64.91 | 67.93 | 59.14 | 80 % at most |
| bands in use (3.0, 3.5, 4.0 GHz) | 3, 7, 10 | 8, 11, 14 | 0, 4, 7 | |
| CPU minutes | 2.40 | 2.19 | 2.30 | |

The ring with the tail alone had missed window_use at 116.17, 105.55 and 100.18 % with drifts of -1532, -954 and -1658 ppm/C (commit e92cf91, `doc/runs/ring-window-mirror.txt`). On the ring before its bias was split (commit e2ffcc9, `doc/runs/ring-window-current-fed.txt`, `doc/runs/crossings/ring-*.txt`) every ring row was met at ff_hot_low, ff_slow_rc and ss_fast_rc, and window_use missed at ss_cold with 97.61 % (+712.8 ppm/C), where the current rising with temperature falls away. With doubled wire loads the top band reached 4.3909 GHz at ss on that ring. A copy whose header bias carries a fixed current in place of the one rising with temperature misses window_use at 94.45 % at tt, with drift_ppm_per_c at 1243.9 (`make ring-drift-fixed`, commit 8297a77, `doc/runs/ring-drift-fixed-tt.txt`).

## Power by block

The power bench (`make power`, `benches/power.py`) repeats the loop bench's short run at 4.0 GHz with every block of `pll_core` on its own supply net, each fed from vdd through its own 0 V source. It picks the band, the start voltage and the initial conditions with the loop bench's own functions and averages each source's current over the same four reference periods as `power_mw` (`lugsail/power.py`). The filter is on the pump's supply net, which feeds only its hold switch's inverter, so its charge is counted in the pump's. The bench fails when the run stops short, when a current is missing from its output, when the blocks do not add up to the supply within 0.1 %, or when the ring on tap is more than 1 % from 4.0 GHz. At tt (commit 19345ee, 2026-12-22, schematic, 8.34 CPU minutes, `doc/runs/power-tt.txt`, table `doc/runs/power-tt.csv`):

| Block | Power (uW) |
|---|---|
| bias | 58.13 |
| pfd | 2.72 |
| cp (with lpf) | 38.44 |
| ring | 194.08 |
| div2 and div678 | 5.43 |
| eight output buffers into 20 fF | 496.30 |
| dutydet | 3.75 |
| the logic gates on wide and dec | 0.00 |
| total | 798.85 |

The ring ran at 4.0029 GHz over the window. The total agrees with the loop bench's 0.799 mW in the CI run of 077ebd4 within its last printed digit, and it still falls by 1.43 uW from the window's first period to its last while the duty detector's averaging capacitors charge. It has been run at tt only.

## Standby

In standby the ring is gated: each pair of stages has its own header from vdd and its own foot to the tail, the lift current is switched off, and every phase is held at the level its latch already holds (`doc/failures/ring-standby-fight.md`). The standby bench (`make standby`, `benches/standby.py`, rows standby_ring and standby_core) puts the whole core in the state that the sequencer holds in STANDBY. ring_en, div_en, rstb and preset are low, hold, bias_en and pump_en are high, band 11 and trim code 16 are held, sel is 1000 and dclk is low. C1's node is held at 0.35 V by a source that carries only its leakage, and each block has its own supply through a 0 V source, as in the power bench. An operating point alone leaves the detector's flip-flops at a metastable point (106 uA at tt), so the run starts from the operating point with the reference low, gives one reference pulse of 2 ns and reads the currents 1.8 ns after its fall. Where ngspice finds no operating point, the run goes once more with the loop bench's operating point of bias, pump and filter as a guide (ss_cold needed it). The bench fails when a phase is on the wrong side of half the supply, when a detector output or flip-flop sits between the rails, when ctrl is more than 50 mV from 0.35 V, when the supply current still moves by 0.05 uA over the last 0.5 ns, or when the blocks do not add up to the supply.

| Block (uA) | tt | ss | ff |
|---|---|---|---|
| bias | 83.04 | 63.50 | 120.61 |
| pump and filter | 60.64 | 48.10 | 79.54 |
| dutydet | 4.38 | 3.65 | 5.75 |
| ring (row standby_ring, 5 uA at most) | 0.0656 | 1.859 | 0.0214 |
| the other blocks together | 0.0549 | 1.349 | 0.0439 |
| whole core (row standby_core, 240 uA at most) | 148.19 | 118.47 | 205.96 |

These come from `make standby` on the schematic at commit 74e3a6a (2026-12-22, 0.37 to 0.68 CPU minutes a corner, `doc/runs/standby.txt`, table `doc/runs/standby.csv`). The bias and the pump's keeper stay on by design, so that leaving standby is a short re-acquisition, and they draw almost all of it. The limit of 240 uA is 15 % of the 1.6 mA that the running core and logic draw at tt. The switching current of the reference's gates while the reference runs in standby is not counted. It is bounded by the detector's 2.72 uW in the power table above. At the four crossings the ring draws at most 3.352 uA (ff_hot_low) and the core at most 191.26 uA (ff_hot_low) (`make crossings-standby`, `doc/runs/crossings/standby-*.txt`). Doubled wire loads leave the ring's current as it is and move the core's by 0.01 uA at most (`make wireload-standby`, `doc/runs/wireload/standby.txt`). With the former hold (`tests/cases/ring-standby-fight.patch`, `make standby-fight CORNER=tt`) the ring draws 394.78 uA and the core 543.13 uA, and both rows miss (`doc/runs/standby-fight-tt.txt`).

The gating moves the ring bench's figures by a few percent (`doc/runs/ring-gating.txt`, schematic, the gated ring of 4b86ab5). The first figure of each pair is the ungated ring, at tt from a run in the same session and at ss and ff from the CI run of 6887188.

| Row | tt | ss | ff |
|---|---|---|---|
| range_low (`ring.fmin_ghz`) | 2.4207 to 2.3613 | 1.944 to 1.9005 | 2.818 to 2.7369 |
| range_high (`ring.fmax_ghz`) | 5.5523 to 5.4643 | 4.171 to 4.1137 | 7.150 to 7.0004 |
| band_overlap (`ring.overlap_pct`) | 39.01 to 36.95 | 38.63 to 36.73 | 35.85 to 34.08 |
| kv_n_window (`ring.kv_n_mhz_per_v`) | 82.4..87.95 to 79.91..86.43 | 71.6..81.8 to 67.92..84.15 | 98.1..102.3 to 92.88..99.26 |
| restart time (`ring.restart_ns`, judged by no row) | 0.033 to 0.059 ns | 0.076 ns, gated | 0.046 ns, gated |

Every ring row is still met at tt, ss and ff. With doubled wire loads the top band reaches 4.0211 GHz at ss, 0.5 % above range_high, where the ungated ring reached 4.0766 GHz (`make wireload-ring`, `doc/runs/wireload/ring.txt`). The restart bench at tt on the gated ring gives 0 failures of 40 with a worst start of 0.312 ns against 0.244 ns before, because the enable now passes two inverters that drive the headers and feet (`make restart CORNER=tt`, 47.58 CPU minutes, `doc/runs/restart-tt.txt`). ss and ff were not rerun.

## Duty trim and its blocks

The duty bench treats each of the 20 fixed mismatch seeds (12 mV sigma) as one chip and picks its codes by the logic's own search (`rtl/duty_trim.sv`, `rtl/duty_compare.sv` in Icarus) on decisions of the detector alone on transistors, held at an output's mean voltage from its settled operating point, in both chop states. The outputs come from transistor runs of the ring at about 4.1 GHz, its divide-by-2 and the eight buffers into 20 fF, loaded by the detector's input sections (its other transistors are drawn but left out, because the outputs see nothing of them while the detector is not clocked). CI runs the bench on only the codes that the search asks for, in its order. Each round puts every output at the code its own search asks next, and a round with a code not yet measured gets one short run that goes on from the state the run before left. Each output is read where two windows of one period, a quarter period apart and timed by that run's own ring period, agree within a tenth of its code step on both edges, and an output not settled by the end of its run goes on at the same codes. The duty printed is the reading at each output's chosen code. That is 9 to 21 runs of about 0.6 ns and 80 decisions a seed. `make duty` runs the whole staircase instead: every buffer through all 32 codes in one run a seed, the detector's decisions bisected over the 32 levels, and the duty at the chosen codes read from the staircase.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| duty_pct (farthest from 50 %, row duty_cycle, 48 to 52 %) | 50.862 (seed 9, output 3) | 51.143 (seed 12, output 0) | 50.660 (seed 9, output 3) | `signoff sim signoff/lugsail.toml duty`, commits d338ab8, f151087 and 3aef4f7, `doc/runs/duty-tt.txt` (ss, ff) |
| duty_pct_low, duty_pct_high | 49.838, 50.862 | 50.080, 51.143 | 49.856, 50.660 | same |
| untrimmed (code 16) | 49.841 to 52.118 | | | same |
| CPU minutes, wall minutes (3 runs side by side) | 33.11, 13 | 40.79, 16 | 78.03, 30 | same |

An output that has not settled goes on at its codes at 2 ps, because at ff the mean of one period scatters by up to 0.35 mV at the 3 ps step of the first runs and by about 0.1 mV at 2 ps (`doc/failures/duty-search-settling-ff.md`). The tt and ss runs above predate that change, which touches only such extra runs; CI runs the bench as it is now. The staircase at tt (former output buffer) was stopped after seeds 1 to 17 (`doc/runs/duty-staircase-tt.txt`). The output buffer's trim moves the falling edge only, and every buffer row is met at tt, ss and ff and in the mismatch case at tt (step 0.516 %); at the slow-cold crossing and with doubled wire loads at ss the step is 0.636 and 0.672 % (`doc/attempts/outbuf_step.md`). The detector's chopped residual and window decisions miss under mismatch (`doc/failures/dutydet-residual-mismatch.md`). The trimmed duty sits about 0.4 % above the detector's own zero at tt, because the detector trims the mean voltage and the buffer's rising and falling edges differ.

## Window check and the control node

The window check compares ctrl with vlo and vhi in two small strongarm comparators of the detector's own, a pmos one for the low end and an nmos one for the high end (`analog/dutydet.sp`). ctrl reaches them through rctrlw (20 kOhm) into cctrlw (25 fF) and drives only the gates of their input pairs, and each comparator is clocked only while its end is selected, so no averaging section is ever joined to ctrl. The sequencer repeats the check every 256 reference cycles in RUN, so it also runs while the loop is locked.

What ctrl sees of the detector is therefore 25 fF behind 20 kOhm, both with the corner's passive scale, plus the wire on both nodes and the gates of eight pmos and eight nmos fins. An AC run of the detector alone at tt (1 MHz, clock low, a design deck on the schematic at commit 623b1f4, 2026-12-22, not recorded) read 25.62 fF in all at 0.22 V and at 0.48 V, so the gates and wires add about 0.6 fF, and the DC current into ctrl was 3.5 and 9.6 pA with the 1e11 ohm shunts of the deck included. The load is 5 % of C2, and its pole lies near 310 MHz, far above the loop bandwidth.

The detector bench measures how far one window check moves ctrl (`ctrl_kick_mv`, row ctrl_kick, 1 mV at most). Pump, filter, bias and detector are joined as in `pll_core` in two copies, each in its own run: the filter closed, the pump enabled with UP and DN off, every phase input at half supply through 1 kOhm into 20 fF, and dec into one logic gate. ctrl, C1 and the zero resistor's far end start at one window end of the corner's bias (0.2198 and 0.4796 V at tt), one run for each end. In the checked copy the detector leaves a duty select (sel 0000), as after the trim, and goes through the check as `rtl/sequencer.sv` and `rtl/duty_compare.sv` do: sel 1000 in chop 0 and then chop 1, then sel 1001 in both, the clock high for one reference cycle of the seven each decision takes. Where the select changes, compare_wait is programmed to 4 cycles in place of the 32 after reset, because the window inputs settle in 0.5 ns. The quiet copy keeps sel 0000 and its clock low. The kick is the largest difference of the two copies' ctrl from 0.1 ns before the first select edge to the end of the check (`lugsail/window.py`), so the pump's own drift cancels. The quiet copy, whose ctrl only settles from its initial conditions, runs at a 100 ps step and is interpolated onto the checked copy's time points, and the checked copy runs at 5 ps. At tt the checked copy alone lay within 1 nV of the same copy in the former run with both copies at 5 ps, and the quiet copy alone at 200 ps within 2 nV, so every kick figure stayed the same. The ring's load on ctrl is left out, which can only make the kick larger.

| Figure | Meaning |
|---|---|
| `ctrl_kick_mv` | larger of the two window ends (row ctrl_kick) |
| `ctrl_kick_low_mv`, `ctrl_kick_high_mv` | largest change of ctrl with ctrl at vlo or at vhi |
| `ctrl_kick_low_end_mv`, `ctrl_kick_high_end_mv` | change of ctrl left at the end of the check |
| `kick_low_ctrl_v`, `kick_high_ctrl_v` | the window ends ctrl starts at |
| `kick_low_step_ps`, `kick_high_step_ps` | largest step of each checked copy's run (5 ps, or 3 and then 2 ps after a step too small) |

| Run (schematic, 2026-12-22) | ctrl_kick_mv | at vlo, left at the end | at vhi, left at the end | CPU minutes |
|---|---|---|---|---|
| tt, `signoff sim signoff/lugsail.toml dutydet --corner tt`, commit 35888de | 0.2455 | 0.2455, 0.0013 | 0.2333, 0.0015 | 6.57 |
| ss, same at 623b1f4 | 0.1870 | 0.1870, 0.0022 | 0.1663, 0.0030 | 5.02 |
| ff, same at 623b1f4 (both runs at 2 ps) | 0.3580 | 0.3580, 0.0007 | 0.3510, 0.0007 | 14.64 |
| ss_cold, `make crossings-dutydet`, 623b1f4 | 0.1803 | 0.1803, 0.0038 | 0.1511, 0.0045 | 6.82 |
| ff_hot_low, same at b48cd50 | 0.3494 | 0.3494, 0.0001 | 0.3128, 0.0001 | 5.79 |
| ff_slow_rc, same at b48cd50 (both runs at 2 ps) | 0.2387 | 0.2387, 0.0034 | 0.2360, 0.0050 | 14.99 |
| ss_fast_rc, same at a437c04 | 0.2808 | 0.2808, 0.0001 | 0.2475, 0.0001 | 5.82 |
| tt with doubled wire loads, `make wireload-dutydet`, 790ea82 | 0.2452 | 0.2452, 0.0013 | 0.2330, 0.0015 | 5.23 |
| ss with doubled wire loads, same | 0.1866 | 0.1866, 0.0023 | 0.1661, 0.0030 | 4.83 |
| ff with doubled wire loads, same (both runs at 2 ps) | 0.3566 | 0.3566, 0.0007 | 0.3502, 0.0008 | 14.01 |
| tt, copies in decks of their own, commit 342b838 (2026-12-23) | 0.2427 | 0.2427, 0.0011 | 0.2306, 0.0012 | 3.60 |
| ss, same | 0.1849 | 0.1849, 0.0019 | 0.1644, 0.0025 | 3.39 |
| ff, same (checked copies at 3 ps) | 0.3540 | 0.3540, 0.0007 | 0.3469, 0.0007 | 6.60 |

Every other detector row was met in each of these runs (`doc/runs/dutydet-kick.txt`, `doc/runs/crossings/dutydet-*.txt`, `doc/runs/wireload/dutydet.txt`), and at tt, ss and ff their figures equal those of the CI run of 6887188. The two kick runs go beside the decisions and the ripple run. The checked copy alone takes 1.1 to 1.3 CPU minutes at 5 ps and its quiet copy about 4 CPU seconds. At ff the checked copies stop at 5 ps with a step too small and go again at 3 ps, then at 2 ps if needed (`doc/failures/dutydet-kick-timestep.md`, `doc/failures/dutydet-kick-variable-step.md`), so the bench there took 6.60 CPU minutes and 207 s of wall time with three runs side by side, against 17.73 CPU minutes in the CI run of b3ee7e5, where both copies shared one deck at 2 ps. The kicks of that CI run at tt and ss are printed the same to the last digit, and at ff the low end's moved by 0.1 uV (`doc/runs/dutydet-kick.txt`).

`make window-on-section CORNER=tt` runs the same bench on a copy with `tests/cases/window-on-section.patch`, a deliberate test bug that joins ctrl to the shared second section (40 kOhm, 200 fF) while sel3 is high, as the former detector did. It missed ctrl_kick at 10.6007 mV (0.2198 V) and 10.1883 mV (0.4796 V), with 2.46 mV left on the filter, about the 26 fC that the design review estimated (commit 342b838, 2026-12-23, schematic, 4.52 CPU minutes, `doc/runs/window-on-section-tt.txt`). The bench of 7deadd6, with both copies in one deck, printed the same figures on the same case at 7.64 CPU minutes. On the design of 623b1f4 the case had missed at 10.941 and 10.531 mV.

## Hold switch

The filter's hold switch is a transmission gate, a 240-fin pmos with hold on its gate and a 16-fin nmos driven by an inverter inside `lpf`, which therefore has a vdd port. The pmos alone had only v(held) of gate drive and added 3541 ohm to the zero resistor at the low window end at ss and -40 C. `make hold-switch CORNER=...` (`benches/holdswitch.py`) passes 1 uA through the zero resistor and the switch into a source on held, swept in DC, and prints the switch's resistance at the bias's window ends and at 0.22 and 0.48 V.

| Held voltage | ss, pmos alone | ss, transmission gate | ss_cold, pmos alone | ss_cold, transmission gate |
|---|---|---|---|---|
| vlo (0.2083 V at ss, 0.2089 V at ss_cold) | 338.3 | 224.4 | 3541.4 | 473.7 |
| 0.22 V | 294.3 | 206.3 | 2257.4 | 454.6 |
| vhi (0.4546 V, 0.4559 V) | 72.6 | 71.6 | 56.3 | 56.2 |
| 0.48 V | 67.3 | 66.9 | 51.2 | 51.1 |

The figures are ohms from the schematic on 2026-12-22: the transmission gate at commit 9e6e23a (`doc/runs/hold-switch-ss.txt`, `doc/runs/hold-switch-ss_cold.txt`), the pmos alone from the same bench on a copy of ada12f0 (not recorded). The nmos gate sits at 0 V in standby and its gate leakage adds to the droop of C1, so it is kept at 16 fins (`doc/failures/hold-switch-gate-rail.md`). The pump bench gives a standby droop of 0.156 and -3.538 V/s at tt, -0.194 and -6.082 V/s at ss and -0.066 and -7.532 V/s at ff at the two window ends, against 0.268 and -1.028, 0.281 and -4.625, and 0.134 and -2.399 V/s with the pmos alone in the CI run of 6887188, and meets every pump row at tt, ss and ff (`doc/runs/pump-hold-switch.txt`). The model bench takes the droop from the same standby transient, and `make rzero-half CORNER=tt` shows the planted zero resistor at half still missing phase_margin (37.55 deg, `doc/runs/rzero-half-tt.txt`).

## Phase spacing

The phases bench (`benches/phases.py`, `lugsail/phases.py`) measures how evenly the eight phases are spaced under mismatch. It loads the ring as the ring bench does, with eight output buffers at trim code 16 into 20 fF and the tap driving div2. A tuning run without offsets probes bands 0, 5, 10 and 15 at 0.35 V, picks for each of 3.0, 3.5 and 4.0 GHz the band whose period interpolates nearest, and fits frequency against control voltage at 0.25, 0.35 and 0.45 V, stepping the band when the target falls outside the window. Each of the 20 fixed seeds then runs one transient per frequency on the netlist with a 12 mV sigma threshold offset on every transistor, from the held ring state with a 1 ps step, and is measured over three periods after 0.5 ns.

The spacing error of an interval is its length from one phase's crossing of half the supply to the next phase's crossing, averaged over the three periods, less an eighth of the period. It is taken for rising and for falling edges, both at the ring phases (p0 to p7) and at the buffer outputs (out0 to out7). A run fails when an edge is missing, extra or out of turn, when an interval still moves by more than 0.25 ps over the three periods, or when a seed runs more than 2 % off its frequency. The bench always runs mismatch, so `MISMATCH=1` changes nothing.

| Figure | Meaning |
|---|---|
| `spacing_ps` | worst spacing error over both node sets, both edges, all seeds and frequencies (row phase_spacing) |
| `ring_spacing_ps`, `out_spacing_ps` | the same at the ring phases and at the outputs |
| `spacing_3p0ghz_ps` and so on | worst at each frequency, with its seed in `seed_3p0ghz` |
| `worst_seed`, `worst_ghz` | seed and frequency of `spacing_ps` |
| `band_3p0ghz`, `ctrl_3p0ghz_v` and so on | operating point from the tuning run |
| `drift_ps`, `frequency_error_pct` | largest interval change over the measured periods, largest frequency error |

At ss the bench misses the row at the outputs (`signoff sim signoff/lugsail.toml phases --corner ss`, commit d22b596, 2026-12-21, schematic, 23.7 CPU minutes, `doc/runs/phases-ss.txt`).

| Figure at ss | 3.0 GHz | 3.5 GHz | 4.0 GHz | All |
|---|---|---|---|---|
| band, control voltage | 10, 0.3257 V | 13, 0.3236 V | 15, 0.3609 V | |
| worst spacing error (ps) | 4.830 (seed 2) | 4.322 (seed 2) | 4.129 (seed 1) | 4.830 (limit 2.5) |
| at the ring phases (ps) | | | | 2.262 |
| at the outputs (ps) | | | | 4.830 |

The ring phases meet the limit in every seed, and the output buffers add the rest. 18 of the 20 seeds exceed 2.5 ps at the outputs. At tt, where the row is not judged, the same bench gives 3.351 ps at the outputs (seed 11, 3.0 GHz) and 2.147 ps at the ring phases, in 24.6 CPU minutes (same commit and date, `doc/runs/phases-tt.txt`). Both runs take about three times the 8 CPU minutes planned for this bench, because each of the 60 transients needs 1.2 to 1.6 ns at a 1 ps step on about 1000 devices. The cause, a breakdown by device group from `signoff sim benches/phasegroups.toml phases --corner ss` (`doc/runs/phases-groups-ss.txt`), is in `doc/failures/phases-buffer-spread.md`, and the row stays in `signoff/pending`.
