# Keeper lost its gain through the idle amplifier pair

At ss with held at 0.45 V the keeper left out 125 mV above held, and 70 nA flowed through the open hold switch (pump_droop.sp, ss, schematic). The normal pair shares the load with the keeper pair. In standby its tail is off, its gates (out and the floating dummy node) sat above the load nodes, and the two devices conducted from vbp through their common source into the mirror node, which pulled vbp down. Each pair now reaches the load through its own drain switches, opened by hold or its complement. The keeper pair was then in triode under the 1-fin load at 13 uA, which left 35 mV, and the loads were widened to 4 fins, which brings the keeper error under 2 mV at every corner.
