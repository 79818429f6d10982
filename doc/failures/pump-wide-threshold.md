# Wide missed a 160 ps pulse at ss

With twelve delay stages in the pulse width detector, a 163 ps DN or UP pulse did not raise wide at ss, and only a 250 ps pulse did (pump_pfd.sp, ss, schematic). The inverter chain is about 1.4 times slower at ss than at tt, so its 105 ps at tt became about 150 ps. The chain now has ten stages, about 90 ps at tt, so the threshold stays between the 50 ps and 150 ps test pulses at every corner.
