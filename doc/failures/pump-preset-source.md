# Preset loaded the bias

## Cause

The preset switch hung the filter on vmid, the middle of the bias divider, whose source resistance is about 14 kOhm. The bias amplifier takes its reference and its tail from the same node, so on a discharged filter vmid fell to about 44 mV and the pump current and window ends sagged with it. C1 also charged through R and through the hold switch, a PMOS whose gate drive is only V(held), so on a discharged filter it was almost off.

## Fix

The divider's middle node is now internal to the bias (mid), and a follower of its own drives vmid: a five-device amplifier with a 16-fin NMOS pair, its tail biased from mid like the bias amplifier's, and 0.25 pF on its output. The tail draws 38 uA at tt, 28 uA at ss and 60 uA at ff (operating point of bias, pump and filter, schematic), 27 uW at tt, and the follower sits 0.07, 0.96 and -0.27 mV from mid. The filter has a second preset switch, 8 NMOS fins from ctrl straight to held, so C1 charges through the switches alone. It stays open in standby, where the keeper holds ctrl within about 2 mV of held, but its gate leaks C1 toward the preset line. With 32 fins the leakage at held = 0.45 V at ss was 87 pA against 54 pA without the switch, and with 8 fins 61 pA (operating point in the pump bench's hold case, schematic), for a preset 40 ns slower at tt.

The first preset runs in the pump bench stopped about 20 ns after the preset with a time step too small, with trap integration. The preset run uses gear and completes.
