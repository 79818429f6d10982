# Logic

The control logic is synthesisable SystemVerilog under `rtl/`, one module a file, with `lugsail_logic` as its top. It runs on the rising edge of the 250 MHz reference. The reset input is asserted asynchronously and released through two flip-flops on the reference. A second clock domain, the falling edge of the feedback, holds only the counter that measures the oscillator. At enable the logic starts the bias, presets the control node, searches the band, closes the loop, waits for lock, checks the settled control voltage against the window and trims the eight duty cycles one after another. The band and trim codes survive standby, and leaving standby is a re-acquisition without a new search.

Yosys (`read_slang`, `synth -top lugsail_logic`) reads and synthesises `rtl/` without error, into 337 flip-flops and 1951 generic cells. It goes through the stock ASAP7 OpenROAD flow with no violation after routing and positive setup and hold slack at the slow and fast corners (Logic flow, section Results).

| Module | Function |
|---|---|
| `lugsail_logic` | top, port names as in `pll_core` |
| `sequencer` | start-up, window check and band step, standby |
| `band_search` | binary search on 256-cycle counts, then the nearer neighbour |
| `feedback_count` | feedback-clocked counter and its handshake with the reference domain |
| `lock_detect` | lock and loss of lock from 16-cycle counts and `wide` |
| `duty_compare` | one decision of the duty detector, with settling wait and chop |
| `duty_trim` | binary search of each phase's trim code in both chop states |
| `registers` | bus registers |
| `reset_sync`, `sync2` | reset release and two-stage synchronizers |

## Ports

`ref` is a keyword of SystemVerilog, so the top declares that port as the escaped identifier `\ref` (with its closing space), which keeps the name of `pll_core`.

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref` | in | 1 | reference clock, 250 MHz, clocks every register outside the counter |
| `reset_n` | in | 1 | reset, low asserted, released synchronously |
| `addr` | in | 5 | register address |
| `wdata` | in | 16 | write data |
| `write` | in | 1 | writes `wdata` to `addr` on the next reference edge |
| `rdata` | out | 16 | read data, one cycle after `addr` |
| `fb` | in | 1 | divider output, counted on its falling edge |
| `wide` | in | 1 | detector flag for a pulse longer than about 100 ps, synchronized |
| `dec` | in | 1 | duty detector decision, synchronized |
| `bias_en` | out | 1 | bias enable |
| `pump_en` | out | 1 | pump enable, high from closing the loop on, low while the preset on wake holds ctrl, and never used for standby |
| `ring_en` | out | 1 | ring enable, rises on the reference falling edge, falls on the rising edge that enters standby |
| `div_en` | out | 1 | divide-by-2 enable, follows `ring_en` |
| `hold` | out | 1 | opens the hold switch and runs the keeper (standby) |
| `preset` | out | 1 | connects ctrl to vmid |
| `rstb` | out | 1 | divider reset, low while the ring is stopped, rises on the reference falling edge two cycles after `ring_en` |
| `band0` to `band3` | out | 4 | band code, higher is faster |
| `nsel0`, `nsel1` | out | 2 | divider ratio, 00, 01 and 10 for N = 12, 14 and 16 |
| `trimP_0` to `trimP_4` | out | 5 each | trim code of output P (0 to 7), code 16 is the middle and a higher code lowers the duty |
| `sel0` to `sel3` | out | 4 | duty detector select, phase `sel2..sel0` with `sel3` low, ctrl against vlo (`sel0` low) or vhi (`sel0` high) with `sel3` high |
| `chop` | out | 1 | chopper state, changed only while `dclk` is low |
| `dclk` | out | 1 | comparator clock, one reference cycle high for each decision |

## Registers

Writes take effect on the reference edge that samples `write`. Reads of unused addresses return zero, and writes to them or to the read-only registers are ignored.

| Address | Name | Access | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0 | control | read and write | 0 | 0 | enable; low returns every output to off |
| | | | 1 | 0 | standby, taken in the running state |
| | | | 2 | 0 | band override: skip the search and the band steps, use `band_set` |
| | | | 3 | 0 | trim override: skip the trim, use `trim_set` |
| | | | 4 | 0 | preset on wake: preset ctrl to vmid when leaving standby |
| 1 | ratio | read and write | 4:0 | 16 | N; a write of any value other than 12, 14 or 16 is ignored |
| 2 | band_set | read and write | 3:0 | 8 | band under override |
| 3 | bias_wait | read and write | 7:0 | 8 | cycles from `bias_en` to the preset |
| 4 | preset_wait | read and write | 11:0 | 640 | cycles of preset before the first count |
| 5 | compare_wait | read and write | 7:0 | 32 | cycles between a select or trim change and the comparator clock |
| 6 | lock_timeout | read and write | 11:0 | 2048 | cycles to wait for lock before the window check |
| 8 to 15 | trim_set | read and write | 4:0 | 16 | trim code of output 0 to 7 under override |
| 16 | status | read | 0 | 0 | lock |
| | | | 1 | 0 | calibration failure |
| | | | 2 | 0 | ctrl inside the window at the last check |
| | | | 7:4 | 0 | sequencer state (table below) |
| 17 | band | read | 3:0 | 8 | band code in use |
| 24 to 31 | trim | read | 4:0 | 16 | trim code in use for output 0 to 7 |

The lock bit is the lock detector's flag gated by the last window check, so it is never high while ctrl is known to be outside the window, in standby or after a failed calibration.

## Sequence

| State | Code | `bias_en` `pump_en` `ring_en` `preset` `hold` | Leaves when |
|---|---|---|---|
| off | 0 | 0 0 0 0 0 | enable is set |
| bias | 1 | 1 0 0 0 0 | `bias_wait` has passed |
| preset | 2 | 1 0 1 1 0 | `preset_wait` has passed |
| search | 3 | 1 0 1 1 0 | the band search ends |
| close | 4 | 1 1 1 0 0 | lock, or `lock_timeout` has passed |
| window | 5 | 1 1 1 0 0 | four decisions are in |
| step | 6 | 1 1 1 0 0 | next cycle, to trim, run, close (after a band step) or fail |
| trim | 7 | 1 1 1 0 0 | the trim ends |
| run | 8 | 1 1 1 0 0 | standby is set |
| standby | 9 | 1 1 0 0 1 | standby is cleared |
| wake | 10 | 1 1 1 0 1 | four cycles, or `preset_wait` more with preset on wake, with `pump_en` low and `preset` high for those |
| fail | 11 | 1 1 1 0 0 | enable is cleared |

`div_en` follows `ring_en`. The state changes on the reference rising edge, and two flip-flops on the falling edge raise `ring_en`, `div_en` and `rstb` half a cycle after the state asks for them, `rstb` two cycles after `ring_en`. All three fall on the rising edge itself. The detector compares the falling edges of ref and fb, and the divider's first fb fall after its release comes about one reference period later, so it lands near a falling edge (see the failure note on the restart phase). Clearing enable returns to off from any state. The band search, the counter, the comparator control and the trim are held idle outside the states that use them, so a start after an interrupted one begins afresh. With the band override the preset goes straight to close.

The pump is enabled only on closing the loop, after the bias wait and the preset, and it stays enabled in standby, where `hold` parks it and runs the keeper. With preset on wake it is steered to its dummy while the preset holds ctrl, so that detector pulses do not fight the 2 kOhm preset, and enabled again when the loop closes. During the preset and the search the ring and the dividers run with ctrl held at vmid, so the counts measure each band at the middle of the window.

## Waits

| Wait | Setting | Default | Covers |
|---|---|---|---|
| bias | `bias_wait` | 8 cycles (32 ns) | bias start of 8.48 ns at ss, the worst of a supply ramp, an enable and a start from no current (bias bench, schematic) |
| preset | `preset_wait` | 640 cycles (2.56 us) | ctrl within 1 mV of vmid from a discharged filter, 2.1 us at ss with the first preset path (design review, review of the first loop); 517 ns at ss with the preset follower (pump bench) |
| band change to count | fixed | 16 cycles (64 ns) | band step settled within 0.52 ns (ring bench at tt), with margin for the divider |
| comparator | `compare_wait` | 32 cycles (128 ns) | the two averaging sections of the duty detector, 6 ns and 8 ns from their nominal R and C |
| lock | `lock_timeout` | 2048 cycles (8.2 us) | many times the 0.4 us that the loop needs to settle at 10 MHz bandwidth (architecture); the window check runs when it ends without lock |
| close after a band step or a standby | fixed, or `lock_timeout` if shorter | 512 cycles (2.05 us) | relock after a band step in 0.58 us at ss (drift case, model); ctrl leaves the window within about 0.1 us when the band cannot reach the target |
| running window check | fixed | every 256 cycles (1.02 us) | a 25 C band of drift in about 30 us at the drift case's rate of 0.8 C/us |
| wake | fixed | 4 cycles | the ring starts half a cycle into the wake, `rstb` rises two cycles after it, and the hold switch closes a cycle and a half later, after the divider's first fb fall |

The preset and bias waits are registers, so a circuit that settles faster can be used with shorter waits. The defaults must cover the slow corner.

## Band search

The counter measures the feedback over a window of 256 reference cycles (1.024 us, 0.39 % a count). The target count is 256 for every N, because the feedback runs at the reference frequency when the oscillator is at N times the reference. The search tries each band bit from the top and keeps it while the count is 256 or less, which leaves the fastest band that is not faster than the target. It then measures that band and the next one up again and keeps the one whose count is nearer 256, the lower one on a tie. A band change is followed by 16 cycles of settling before its count.

After the loop has closed and locked, the window check compares ctrl with vlo and with vhi through the duty detector, each in both chop states. Ctrl is below the window only when both decisions against vlo read low, and above it only when both against vhi read high, so the comparator offset cannot raise a false step. Below the window the band steps down, above it up, and the loop is left closed to lock again before the next check. The check runs after every close and every standby, and every 256 cycles while running. A running check that finds ctrl inside leaves the lock bit high. One that finds it outside steps the band as above, and the lock bit falls until the loop has locked again and the next check has found ctrl inside. The loop therefore follows the oscillator's drift over the temperature range by single band steps, each costing one relock, long before the pump's compliance ends. A close after a band step or a standby waits 512 cycles at most before its check, because a band that cannot reach the target never locks. When the band would have to step below band 0 or above band 15, or after 15 steps, the calibration failure flag is set, the lock bit stays low and the sequencer stops in the fail state.

## Feedback counter

The reference domain raises a gate for the length of the window. The feedback domain synchronizes the gate on the falling edge of `fb`, counts the falling edges while its copy is high, and holds the count once the copy falls. Its copy of the gate comes back to the reference domain through two flip-flops as the answer: the count is read when the echo has risen and fallen again. A window opens only when the echo of the previous one has dropped, because an answer left over from a window cut short by a stopped ring would otherwise be read as the next (see the failure note on the count handshake). A window whose echo does not rise, or does not fall within 16 cycles of the gate closing, reads zero. This keeps a stopped feedback from repeating its last count and limits the counter to feedback above about 60 MHz.

## Lock detection

The lock detector runs back-to-back 16-cycle windows while the loop is closed. Lock is set when the last three counts equal 16 and the synchronized `wide` has been low for 48 cycles running. It is cleared by a count other than 16, including a window that reads zero, and by `wide` high in two successive cycles. A single `wide` restarts the 48 cycles without clearing the flag. The detector restarts after every band step and in standby.

Equal counts alone do not mean lock. With a 0.5 % frequency error 76 of 83 counts were equal, 16 in a row, and with a standing 500 ps phase error every count was equal (logic bench, model). `wide` rejects both.

## Duty trim

Each output is trimmed in turn, 0 to 7. For one output the detector is set to that phase and a binary search of the 5-bit code runs with `chop` low, keeping each bit while the decision reads high (duty above half, since a higher code lowers the duty). A second search runs with `chop` high. The chopper moves the comparator's offset to the other side of the crossing, so the two results lie either side of it, and the code kept is (first + second + 2) / 2, limited to 31. Each decision waits `compare_wait` after the code changes. The result lies within one code of the crossing whatever the offset, as long as both searches stay inside the code range.

The trim of all eight outputs took 3203 cycles (12.8 us) in the `startup_16` case.

## Standby

Setting standby in the running state raises `hold` and stops the ring and the divide-by-2 in the same cycle, with `rstb` low and `pump_en` high. The lock bit and the window flag are cleared, and the codes are kept. Clearing standby restarts the ring on the next falling edge, releases `rstb` two cycles later, closes the hold switch a cycle and a half after that and waits for lock. The window check then runs as after the first close and steps the band if the drift asks for it, and the trim is not repeated. Standby set during a running window check is taken at once, and the check is abandoned. With preset on wake, the hold switch opens into the preset, ctrl is preset to vmid for `preset_wait` with `pump_en` low, and the loop then closes with `pump_en` high.

## Clock domains

The sequencer's two flip-flops on the falling edge of ref are in the reference domain, with half a cycle to the rising edge and to the outputs. The registers of `feedback_count` that are clocked by the falling edge of `fb` form the only second domain. During the search `fb` reaches about 460 MHz (band 15 at N = 12). The gate enters that domain through two flip-flops and its echo leaves through two. The 10-bit count crosses without a synchronizer, because it is held still from the echo's fall until the next gate, so that path needs a timing exception in the flow. `wide` and `dec` are asynchronous and pass two flip-flops each.

## Model

The real-number model under `model/` is event-driven SystemVerilog that runs in Verilator (`--binary --timing`) and Icarus (`-g2012`). It reads every parameter at time 0 from the file named by `+params`, and a case file named by `+override` can replace some of them. A missing, unknown, repeated or non-numeric entry stops the simulation with an error.

| Module | Models |
|---|---|
| `pfd_model` | three-state detector on falling edges with `pfd_delay`, reset after `pfd_reset`, `wide` set by a pulse over 100 ps and cleared 70 ps after the falling reference edge unless a long pulse is still on |
| `loop_model` | pump currents interpolated over the window and falling to zero beyond the compliance limits, R with C1 and C2 solved exactly between events, hold with keeper and droop, preset to vmid with `preset_time`, bias ready after `bias_time`, oscillator per band from the band tables at the corner's temperature, both ends of the range and 20 C toward the other end, linear between them, dividers with `div_delay`, fb low while `rstb` is low and the first fb rise and fall after the release at `restart_rise_N` and `restart_fall_N` |
| `duty_model` | duty of each output against its trim code, the two averaging sections, and the chopped comparator with its offset |
| `pll_model` | joins them with the ports of `pll_core` and lets the bench replace or stop the feedback |

The pump is stepped in 20 ps while it drives the filter, and the oscillator in steps of up to 500 ps, with the phase integrated exactly over each step. `tests/cases/nominal.params` holds the typical values: the band frequencies of the ring bench at tt, the architecture's pump and filter, the detector's reset overlap, the bias start and the preset settling at tt, and the output buffer's duty and trim step at tt and 4 GHz. The detector and divider delays, the drift against temperature and the droop in it are estimates and are marked so.

## Bench

`make model` and the bench `logic` of `signoff/lugsail.toml` run `benches/logic.py`. It compiles `tb/logic_tb.sv` with the model and `rtl/` in Verilator and in Icarus, runs every case in both, runs the reset test in Icarus, and prints `failures`, `cases`, `unknown_outputs` and `cpu_minutes`. A case that fails stays in the list and is printed as a miss. A missing simulator, a failed compile or a case with no verdict fails the bench. Every wait in a case is bounded by a cycle count, and every case ends with a fail at 320000 cycles. The bench runs two simulations at a time.

The last run, `signoff sim signoff/lugsail.toml logic` at commit 8d50bdf on 2026-12-22, is recorded in `doc/runs/logic.txt`: no failure in 44 cases (22 in each simulator), no unknown output, 4.39 CPU minutes. Its figures below come from the model and the logic, not from transistors.

These checks run in every case: `rstb` low while the ring is stopped, `pump_en` and `hold` high in standby, `pump_en` low while `preset` is high, no lock with `hold` or the failure flag set, ctrl within 1 mV of vmid at the first count of the search, and the pump never enabled before the bias is ready.

| Case | Checks | Result at tt, Icarus and Verilator |
|---|---|---|
| `startup_12`, `startup_14`, `startup_16` | lock, no failure, band nearest the target at vmid, ctrl in the window, every trim code within one code of the crossing | band 4, 8 and 10, ctrl 0.369, 0.331 and 0.409 V |
| `preset_ss` | start-up at N = 16 with the preset settling and bias start of ss | pass |
| `band_06`, `band_09` | target 0.6 and 0.9 of a band step above band 10, band 11 chosen | ctrl 0.304 and 0.338 V |
| `below_band0`, `above_band15` | target 3 % beyond the end band, failure flag set and lock never high | ctrl 0.188 and 0.521 V at the fail state |
| `frequency_05`, `frequency_1` | feedback replaced by a clock 0.5 % and 1 % fast once the loop closes, lock never high over 2000 cycles | 76 of 83 and 70 of 83 counts equal, no lock |
| `phase_500ps` | a leak that the pump cancels with a 500 ps pulse each cycle, lock never high | 250 of 250 counts equal, no lock |
| `stopped_feedback` | lock falls within 200 cycles of the feedback stopping and stays low, and a window reads zero | lock fell after 4 cycles |
| `standby` | standby entered with the ring stopped and the filter held, codes unchanged, lock again without a search | lock 211 cycles (0.844 us) after leaving |
| `standby_preset` | as `standby` with preset on wake, so the pump must stay on its dummy through the preset | lock 845 cycles (3.380 us) after leaving |
| `restart_timing` | at N = 14, fb low while `rstb` is low and the first fb rise and fall after `rstb` within 5 ps of `restart_rise_14` and `restart_fall_14` | 1.9395 and 4.2392 ns, the fall 239.2 ps after the next reference falling edge |
| `relock` | 1 ms standby with droop and a 20 C drift toward the nearer window end, lock again | 0.848 us (Icarus), 0.840 us (Verilator) |
| `standby_step` | as `relock` with an 80 C drift, which moves ctrl out of the window, so one band step and no search | band 10 to 11, lock 1.272 us (Icarus) and 1.268 us (Verilator) after leaving |
| `duty_offset` | comparator offset 15.5 mV and duties from 46.8 to 54.5 %, every code within one code of the crossing | codes 20 11 24 17 13 27 8 21 |
| `restart` | enable cleared during the search and during the trim, then a start at N = 12 that must lock as in `startup_12` | band 4, ctrl 0.369 V |
| `registers` | every writable register read back, an invalid N ignored, `nsel` for each N, overrides reaching the outputs, status not writable | pass |
| `drift_up`, `drift_down` | locked at N = 16 at one end of the temperature range and carried to the other in 20000 cycles while running, lock at the end with ctrl inside the window | one band step each (10 to 11, 11 to 10), relock 0.424 us, ctrl 0.379 and 0.350 V |

The reset test (`tb/reset_tb.sv`, Icarus) starts every flip-flop unknown, holds reset for four cycles, releases it and counts the output bits still unknown eight cycles later. All 75 output bits were known. A copy with the reset of one flip-flop removed gave one unknown output.

`lugsail/logicsim.py` gives the model bench the relock time through `relock(params, folder, preset_vmid, n, scale)`, which runs the `relock` or `relock_preset` case in Icarus at ratio n (`+ratio`, 16 when not given) with the model ring's frequency times scale (`+scale`, set after reset, 1 when not given), so the bench can judge dies between the corners. At the nominal parameters the `relock` case gives 0.848 us, 0.688 us at N = 12, and 0.840 us with the ring 4 % slow, which settles in band 11 instead of 10. A run that steps the band raises `BandStepped`, and one without lock within 20000 cycles raises `NoRelock`, which the bench reports as a missed relock. With the model restarting in phase, as it did before the divider's restart was modelled, it gave 0.704 us. The preset to vmid on wake adds the 2.56 us preset wait.

`wake(folder)` runs the sequencer alone through a start and a standby in Icarus (`tb/wake_tb.sv`) and returns when `ring_en` and `rstb` rise after the reference rising edge that takes the wake, 2 ns and 10 ns with the 4 ns reference. The div678 and model benches place their divider restart runs by it, so a change of the release in `rtl/` reaches the `restart_error` row. `restart_timing(params, folder, n)` runs the `restart_timing` case at ratio n and returns the model's first fb rise and fall after `rstb` and the fall's offset from the next reference falling edge.

`drift(params, folder, cases)` runs the drift cases in Icarus, two at a time, and returns their printed figures. Each case calibrates and locks at N = 16 at one end of the temperature range (`t_cold` or `t_hot` of the parameter file), then carries the model to the other end in 50000 reference cycles (165 C in 200 us), either running or in standby, and holds it there for up to 20000 cycles. The ramp is set in steps of 0.08 C every 25 cycles, 0.83 C per us. A package's temperature changes over seconds, several orders of magnitude more slowly, and a type-II loop follows a frequency ramp with a phase error proportional to the ramp's rate (about 2 ps at the detector here), so the fast ramp costs the running loop little in tracking and keeps the case within its cycle limit. The case reports the temperature and control voltage where the lock flag first fell, the band steps, the longest time from a band step (or the fall of the flag) to lock again, and, in standby, the time from leaving standby to lock. A running case that keeps the lock flag low for 5000 cycles without a band step is ended there.

| Case | `+case=` | Drift |
|---|---|---|
| cold to hot, running | `drift_up` | `t_cold` to `t_hot` in the run state |
| hot to cold, running | `drift_down` | `t_hot` to `t_cold` in the run state |
| cold to hot, standby | `drift_up_standby` | `t_cold` to `t_hot` during standby, then leaving it |
| hot to cold, standby | `drift_down_standby` | `t_hot` to `t_cold` during standby, then leaving it |

With a flat band table the running case keeps lock to the end. With a drift of -2.5e-3 per C and the ramp shortened to 5000 cycles the running check stepped the band seven times, from 15 to 8, each relock took at most 0.87 us and the loop ended locked at ctrl 0.285 V (`tests/test_logicsim.py`). The logic bench runs `drift_up` and `drift_down` at the nominal parameters with a 20000-cycle ramp. A case fails when the loop ends without lock or with ctrl outside the window. With the sequencer of commit 2c14ea8, which checked the window only after a close and a standby, both ended locked in their first band with ctrl outside the window (0.502 V and 0.234 V against the nominal file's 0.25 to 0.45 V) and failed.

`trim(decisions, folder)` in the same file runs the trim of `rtl/` in Icarus on a table of comparator decisions for every phase, code and chop state, as measured on transistors, and returns the eight codes (`tb/trim_tb.sv`). With duties from 46.8 to 54.5 %, a step of -0.4 % a code and an offset of 15 mV of either sign, every code came within one code of its crossing (`tests/test_logicsim.py`).

`tests/cases/lock-without-wide.patch` is a deliberate test bug that drops `wide` from the lock detector, and the configuration lists it as a fault that `logic_bench` must catch. The bench on a copy with it applied (before the restart case was added) printed `failures = 6`: `frequency_05`, `frequency_1` and `phase_500ps` in both simulators. `stopped_feedback` still passed there, its lock falling after 34 cycles on the zero count alone. The fault has not been run through `signoff run`.
