on-resistance of the hold and preset switches against the control voltage
.include corner.spice
.include ../../analog/lpf.sp
.param level=0.35
.param hold_level=0
.param preset_level=0

vsupply vdd 0 {vdd}
vhold_in hold_in 0 {vdd*(1-hold_level)}
Nhold_p hold hold_in vdd vdd pmos_lvt l=20n nfin=4
Nhold_n hold hold_in 0 0 nmos_lvt l=20n nfin=4
vpreset_in preset_in 0 {vdd*(1-preset_level)}
Npreset_p preset preset_in vdd vdd pmos_lvt l=20n nfin=2
Npreset_n preset preset_in 0 0 nmos_lvt l=20n nfin=2

xlpf ctrl held hold preset vmid vdd 0 lpf

* 1 mV across each path, the current gives its resistance
vctrl ctrl 0 {level}
vheld held 0 {level-1m}
vmid vmid 0 {level-1m}

.control
set levels = ( 0.25 0.35 0.45 )
foreach v $levels
  alterparam level = $v
  alterparam preset_level = 0
  reset
  op
  let path = 1e-3/i(vheld)
  echo "result level $v hold_path $&path"
  alterparam preset_level = 1
  alterparam hold_level = 1
  reset
  op
  let preset_switch = 1e-3/i(vmid)
  echo "result level $v preset_switch $&preset_switch"
  alterparam hold_level = 0
end
.endc
.end
