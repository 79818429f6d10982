# Bias slow to start from no current

The bias bench at tt (`signoff sim signoff/lugsail.toml bias --corner tt`, schematic), run on the first bias, never brought the current up within its 60 ns. After a 1 ns supply ramp with the enable tied to the supply, the mirror gate followed the supply through its 1 pF capacitor to vdd, and at 59 ns the reference node `set` was still at 1.3 mV against 0.348 V at the operating point. The only pull-down on the gate was the amplifier's tail of about 3 uA, so the gate slewed at about 3 mV/ns. The same state appeared in the short whole-transistor run of the loop bench, where a run with uic gave the supply no initial condition and the gate capacitor lifted the gate above the supply (see the failure note on the short transistor run).

Fix: a start-up path in `bias`. A skewed inverter senses `set` and, while it lies below about 0.27 V, turns on a pull-down on the mirror gate through a device gated by the enable. Once the current flows the inverter's output sits near 10 mV and the path is off. The gate capacitor was cut to 0.25 pF and the amplifier's tail doubled, so the last approach is also fast. The bias bench (`make blocks BLOCK=bias`) now starts within 5 % in 3.2 ns at tt, 8.5 ns at ss and 1.2 ns at ff, from a supply ramp, from the enable and from the state with the gate at the supply (`doc/runs/bias.txt`). With the pull-down removed from a copy and the smaller capacitor and larger tail kept, it takes 26.0 ns at tt and misses the 20 ns row (`make bias-no-start`, `doc/runs/bias-no-start-tt.txt`). The whole-core runs also give the supply and logic nodes their initial conditions.
