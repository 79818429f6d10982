# Pump enable parked the source

## Cause

pump_en low turned a device on that pulled vbp to vdd and another that pulled the bias line low. On enable the replica amplifier slewed its 1 pF compensation capacitor with about 1.3 uA, so the source current came up about 250 ns after the sink, and the keeper was dead whenever pump_en was low.

## Fix

Both pull devices are removed. pump_en now gates the four steering gates only: low sends the UP and DN currents to the dummy branch, as when neither pulse is present, and hold still sends both to out and wins over pump_en. The bias line, the replica amplifier and the keeper keep running, so the currents are already balanced when the pump is enabled. Each steering gate gained one device in series and one in parallel, the same in all four, so the UP and DN paths stay alike. The pump bench measures the time from pump_en rising until UP and DN pulses match within 5 % (`enable_ns`).
