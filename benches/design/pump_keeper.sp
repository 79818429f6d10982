keeper in standby, out released 0.1 v above held
.include corner.spice
.include ../../analog/cp.sp
.include ../../analog/lpf.sp
.include ../../analog/bias.sp
.option method=trap

vsupply vdd 0 {vdd}
vlogic_high high_in 0 0
vlogic_low low_in 0 {vdd}
Nhigh_p high high_in vdd vdd pmos_lvt l=20n nfin=1
Nhigh_n high high_in 0 0 nmos_lvt l=20n nfin=1
Nlow_p low low_in vdd vdd pmos_lvt l=20n nfin=1
Nlow_n low low_in 0 0 nmos_lvt l=20n nfin=1

xbias high ibias vmid vlo vhi vdd 0 bias

* the detector holds up on in standby, since the feedback has stopped
xcp high low low high high high ibias out held vdd 0 cp
xlpf out held high low vmid vdd 0 lpf

* ring control input, about 2 fF
cring out 0 2f

* out is held at 0.4 V by a wide transistor that lets go at 5 ns
vforce force 0 0.4
vforce_gate_in force_gate_in 0 pwl(0 0 5n 0 5.05n {vdd})
Nforce_gate_p force_gate force_gate_in vdd vdd pmos_lvt l=20n nfin=2
Nforce_gate_n force_gate force_gate_in 0 0 nmos_lvt l=20n nfin=2
Nforce out force_gate force 0 nmos_lvt l=20n nfin=64

* c1 floats in standby, so its start value is an initial condition
.ic v(held)=0.3

.control
stop after 200000
tran 1p 300n 0 2p
let tlast = time[length(time)-1]
meas tran out_start find v(out) at=4.9n
meas tran out_min min v(out) from=5n to=300n
meas tran out_100 find v(out) at=100n
meas tran out_end find v(out) at=299n
meas tran held_end find v(held) at=299n
meas tran out_late_max max v(out) from=200n to=299n
meas tran out_late_min min v(out) from=200n to=299n
let error_100 = out_100 - held_end
let error_end = out_end - held_end
let held_shift = held_end - 0.3
let late_ripple = out_late_max - out_late_min
meas tran settle_5mv when v(out)=0.295 rise=1 td=5n
echo "result tlast $&tlast out_start $&out_start out_min $&out_min error_100 $&error_100 error_end $&error_end late_ripple $&late_ripple held_shift $&held_shift settle_5mv $&settle_5mv"
.endc
.end
