# Whole trim stopped in the logic build

## Cause

The whole trim bench built the trim logic with ngspice's vlnggen script as `ngspice vlnggen --top-module duty_trim_cosim <sources>`. ngspice parses every argument that starts with a dash as one of its own options, wherever it stands, so it dropped `--top-module` as an unrecognized option and handed `duty_trim_cosim` to Verilator as a source file, which Verilator could not find. With the option removed, the build finished but the library was named `.so`: vlnggen names the library and its build folder after the first source that ends in `.v`, and every source here ends in `.sv`, so the name was empty and the bench found no `verilated.so`. vlnggen also exits 0 when Verilator fails, so the exit code says nothing about the build.

## Fix

Verilator's options follow `--`, which ends ngspice's own options. The top level is linked into the run folder as `duty_trim_cosim.v` and given first, so the library is `duty_trim_cosim.so` (Verilator reads it as SystemVerilog like the rest). The bench removes any earlier library and build folder before the build and judges the build by the library and the port lists that vlnggen writes (inputs.h, outputs.h), never by the exit code. The deck takes its port order from those lists, so a reordering by Verilator cannot swap two lines.

The ports stay one bit wide. d_cosim's Verilator shim (verilator_shim.cpp in ngspice's scripts) reads and writes a port bit as `1 << i` on an int, so on a port wider than 31 bits, such as the 49 outputs as one vector, the upper bits would be read from the wrong places.
