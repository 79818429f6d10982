# Pump current rose during single pulses

With a 0.5 pF dummy capacitor the UP current measured inside a 500 ps UP-only pulse was 12 % above the DN current at out = 0.35 V, while the overlap of both switches showed 0.1 % (pump_cp.sp, tt, schematic). The sink drained the dummy node during the pulse and the replica amplifier, whose crossing is near 150 MHz, lowered the source gate within the pulse. The dummy capacitor was raised to 2 pF, which brought the single-pulse figure to 3.3 %.
