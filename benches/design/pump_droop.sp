leakage of the held node in standby with the keeper active
.include corner.spice
.include ../../analog/cp.sp
.include ../../analog/lpf.sp
.include ../../analog/bias.sp
.param held_level=0.35

vsupply vdd 0 {vdd}
vlogic_high high_in 0 0
vlogic_low low_in 0 {vdd}
Nhigh_p high high_in vdd vdd pmos_lvt l=20n nfin=1
Nhigh_n high high_in 0 0 nmos_lvt l=20n nfin=1
Nlow_p low low_in vdd vdd pmos_lvt l=20n nfin=1
Nlow_n low low_in 0 0 nmos_lvt l=20n nfin=1

xbias high ibias vmid vlo vhi vdd 0 bias
xcp high low low high high high ibias out held vdd 0 cp
xlpf out held high low vmid vdd 0 lpf
cring out 0 2f

* the source stands in for c1, so its current over c1 is the droop rate (positive rises)
vheld held 0 {held_level}

.control
set levels = ( 0.25 0.35 0.45 )
foreach v $levels
  alterparam held_level = $v
  reset
  op
  let leakage = i(vheld)
  let switch_voltage = v(xlpf.series) - v(held)
  let keeper_error = v(out) - v(held)
  echo "result held $v leakage $&leakage switch_voltage $&switch_voltage keeper_error $&keeper_error"
end
.endc
.end
