bias current and reference voltages, enabled and disabled
.include corner.spice
.include ../../analog/cp.sp
.include ../../analog/lpf.sp
.include ../../analog/bias.sp
.param enable=1

vsupply vdd 0 {vdd}
venable en_in 0 {vdd*(1-enable)}
Nen_p en en_in vdd vdd pmos_lvt l=20n nfin=1
Nen_n en en_in 0 0 nmos_lvt l=20n nfin=1
vlogic_low low_in 0 {vdd}
Nlow_p low low_in vdd vdd pmos_lvt l=20n nfin=1
Nlow_n low low_in 0 0 nmos_lvt l=20n nfin=1

xbias en ibias_source vmid vlo vhi vdd 0 bias
vbias_meter ibias_source ibias 0

* pump idle with out at mid window, filter preset switch open
xcp low vdd low vdd en low ibias out held vdd 0 cp
xlpf out held low low vmid vdd 0 lpf
vout out 0 0.35

* window comparator input gates of the duty detector
Nlo_gate 0 vlo 0 0 nmos_lvt l=20n nfin=2
Nhi_gate 0 vhi 0 0 nmos_lvt l=20n nfin=2

.control
op
let ibias = i(vbias_meter)
let supply = -i(vsupply)
echo "result enabled ibias $&ibias vmid $&v(vmid) vlo $&v(vlo) vhi $&v(vhi) supply $&supply"
alterparam enable = 0
reset
op
let ibias = i(vbias_meter)
let supply = -i(vsupply)
echo "result disabled ibias $&ibias vmid $&v(vmid) vlo $&v(vlo) vhi $&v(vhi) supply $&supply"
.endc
.end
