# Logic flow

The logic in `rtl/` (top `lugsail_logic`) is taken through the stock ASAP7 flow of OpenROAD-flow-scripts in `$FLOW_HOME` by `flow/run.sh`, which reads the design's `flow/config.mk` and `flow/constraint.sdc`. Yosys reads the SystemVerilog through slang and synthesises at the slow corner. The flow then floorplans, places, builds both clock trees, repairs setup and hold at the slow and fast corners together, and routes. It stops after its final report, which writes the routed database, netlist and parasitics, so no GDS is streamed. The work tree is `build/flow/` and nothing is written into `$FLOW_HOME`. The flow runs on two threads (`FLOW_CORES`), because in CI it runs beside the ngspice benches.

After routing, `flow/timing.tcl` reads `6_final.odb`, `6_final.sdc` and `6_final.spef` in a separate OpenROAD session for each corner, with only that corner's Liberty loaded. The slow and fast sessions give the worst setup and hold slack with propagated clocks and the 5 % derate. A third session at the typical corner gives the area and the power. The flow bench (`benches/flow.py`, bench `flow`) runs the script and reads these logs, the router's metrics and the synthesis statistics through `lugsail/flowreport.py`. A report that is missing, a line that is absent or repeated, or a number that does not parse leaves its figure out and fails the bench.

The platform's regular-threshold cells are used. The logic runs at 250 MHz, where they leave wide margin, and they leak less than the low-threshold cells.

## Flow settings

| Setting | Value |
|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` |
| `CORNER` | `WC` (synthesis at the slow corner) |
| `CORNERS` | `slow fast`, with `$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)` |
| `HOLD_SLACK_MARGIN` | 20 ps |
| `CORE_UTILIZATION` | 45 % |
| `PLACE_DENSITY` | 0.60 |
| `NUM_CORES` | 2 |

| Corner | Liberty | Supply | Temperature | Used for |
|---|---|---|---|---|
| slow | `SS` | 0.63 V | 100 C | setup and hold |
| fast | `FF` | 0.77 V | 25 C | setup and hold |
| typical | `TT` | 0.70 V | 0 C | area and power |

## Constraints

The SDC is in ps and fF, as the ASAP7 libraries give them. The top declares the port `\ref`, which the SDC names `ref`.

| Item | Constraint |
|---|---|
| `ref` | clock, 4000 ps |
| `fb` | clock, 4000 ps, counted on its falling edge |
| clock groups | `ref` and `fb` asynchronous |
| clock uncertainty | 20 ps |
| `addr`, `wdata`, `write` | input delay 1600 ps (40 %) against `ref`, 0 ps minimum |
| `rdata` | output delay 1600 ps (40 %) against `ref` |
| `reset_n`, `wide`, `dec` | false paths, because each is asynchronous and synchronized (reset release through `reset_sync`) |
| controls to the analog core | output delay 1000 ps (25 %) against `ref` |
| input transition | 40 ps on every input that is not a clock |
| output load | 4 fF on every output |
| derate | `set_timing_derate -early 0.95 -late 1.05` |

The derate is in the SDC, so the flow repairs against it, and the final timing sets it again. The two counts that cross from `fb` to `ref` are covered by the handshake of `feedback_count`, not by timing. Only the first stages of the `wide` and `dec` synchronizers are left unconstrained in the final timing (`check_setup`).

The bus inputs at 0 ps minimum delay miss hold against the clock tree's latency of about 115 ps at the slow corner. After the clock tree the flow found 142 such endpoints and repaired them with buffers at the inputs.

## Results

Run: `make flow` (`signoff sim signoff/lugsail.toml flow --corner tt`), commit 8d50bdf, 2026-12-22, on this machine with other benches running beside it (`doc/runs/flow.txt`). The figures come from the routed layout of the logic with the flow's own parasitic extraction (OpenRCX). Nothing of the analog core is in this run.

| Figure | Value | Row |
|---|---|---|
| worst setup slack, slow and fast | 658.84 ps (slow, the sequencer's falling-edge flip-flop to `ring_en`) | `flow_setup`, met |
| worst hold slack, slow and fast | 19.68 ps (fast) | `flow_hold`, met |
| violations after detailed routing | 0 | `flow_routing`, met |
| cells after synthesis | 2238 | |
| area of the placed cells | 348 um2, 52 % of the core | |
| power at the typical corner | 0.325 mW | |
| wall time | 9.57 minutes | |
| CPU time | 14.02 minutes | |

The two flip-flops of the sequencer on the falling edge of ref (`started` and `released`) launch `ring_en`, `div_en` and `rstb` half a cycle before the next rising edge, so these outputs have 2 ns less the 1 ns output delay of the SDC, and they set the worst setup slack. The paths into them from the rising edge have half a cycle as well, with 1819.06 ps of slack at the slow corner. At commit 4fdd11e, before those flip-flops, the worst setup slack was 1718.54 ps (`addr` to a bus register) and the worst hold slack 19.03 ps, in 6.44 minutes of wall time.

The power is that of `report_power` with both clocks running at 250 MHz and every input toggling once in ten cycles. The split by group and the slow and fast figures below are from the run at 4fdd11e: of its 0.322 mW the registers took 33 %, the combinational cells 42 % and the clock trees 25 %, and the same activity gave 0.256 mW at the slow corner and 0.420 mW at the fast corner.

The detailed router takes about two thirds of the wall time and of the CPU time (420 of 624 CPU seconds in the run at 4fdd11e). A lower density (`PLACE_DENSITY` 0.50 at 40 % utilization, the stock flow run by hand at commit 1730a2f on 2026-12-22) started routing with 465 violations instead of 594, but its router took 405 user CPU seconds against 402 at the settings above in the run at 1730a2f, so those settings were kept. The routed block met setup and hold at both corners on its first run, and no setting was changed for timing.

In a session with both corners loaded the flow prints STA-1111 for the XOR, XNOR and half-adder cells, because the timing arcs of the fast and slow `SIMPLE` libraries differ. The final timing loads one corner a session and is not affected.
