hold switch resistance in series with the zero resistor, loop running
.include corner.spice
.include ../../analog/lpf.sp

vheld held 0 0.35
vhold hold 0 0
vpreset preset 0 0
vvmid vmid 0 0.35
vsupply vdd 0 {vdd}
itest 0 ctrl 1u
xlpf ctrl held hold preset vmid vdd 0 lpf

* a sweep, because a fresh operating point at 0.231 v finds a second solution with series 0.18 v below held at tt
.control
dc vheld 0.2 0.51 0.0001
let ohm = (v(xlpf.series) - v(held)) / 1e-6
foreach volts 0.2089 0.22 0.231 0.29 0.35 0.41 0.4559 0.48 0.504
  meas dc switch_ohm find ohm at=$volts
  echo "held $volts V: switch $&switch_ohm ohm"
end
.endc
.end
