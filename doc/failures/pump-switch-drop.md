# Steering switches dropped up to 0.2 V

The first pump used 4-fin steering switches. In standby the source node sat 0.2 V above out and the sink node 0.1 V below it (pump_keeper.sp, tt, schematic), which leaves the source almost no headroom at out = 0.45 V on the slow corner. The switch gates swing rail to rail but the switch sources sit near the middle of the supply, so the drive is only about 0.45 V. The PMOS switches now have 16 fins and the NMOS switches 8.
