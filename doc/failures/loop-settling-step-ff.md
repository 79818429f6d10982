# Settling run stops at ff

## What failed

With band 7 chosen at ff, the loop bench stopped in its settling run with "Timestep too small; time = 1.0714e-09 ... trouble with node ref" (`signoff sim signoff/lugsail.toml loop --corner ff`, 2026-12-21, commit fc70914, schematic). The settling run had never run at ff before, because the bench stopped after its tuning run there.

## Cause

The stop falls on the detector's reset. A rerun of the same deck at a 0.5 ps step shows the reference falling at 0.91 ns, UP rising at 0.95 ns, feedback falling at 1.01 ns, DN rising at 1.05 ns and both clearing by 1.09 ns, with a supply current peak of 535 uA at 1.07 ns against 200 uA at rest. At ff and -40 C that reset edge couples into the reference input, which sits on its 1 kohm source and 10 fF, and the BSIM-CMG devices do not converge across it with a 5 ps step. The same deck stopped at 4.95 ns with a 3 ps step and at 5.02 ns with gear integration at 5 ps, and ran through 20 ns at 2 ps. A 1 fF load on the stand-in's feedback output did not help.

## Fix

The settling run keeps its 5 ps step, and a run that ngspice stops with a time step too small is repeated whole at 2 ps. Any other failure, or a stop at 2 ps, fails the bench. The bench prints the step that completed (`settling_step_ps`). At tt and ss the run completes at 5 ps, so their CPU time is unchanged.

With wide loaded by a logic gate (see "Whole-loop runs stopped by the open wide output") the run completes at 5 ps at ss. At ff it still stops at 5 ps and completes at 4 ps, so the repeat is now at 4 ps, and at 2 ps only if that stops too.
