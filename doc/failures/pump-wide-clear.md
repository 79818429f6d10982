# Wide flag never cleared

After the latch was mended, wide stayed high through the next in-phase reference edge (pump_pfd.sp, tt, schematic). The clear pulse came from three inverter delays into a 1-fin NOR, and it was too short and too weak to flip the latch. The pulse now spans five inverter delays into a 2-fin NOR, and wide falls 70 ps after the next falling reference edge.
