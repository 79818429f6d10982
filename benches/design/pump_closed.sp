detector, pump, filter and bias with the reference against a delayed copy of itself
.include corner.spice
.include ../../analog/pfd.sp
.include ../../analog/cp.sp
.include ../../analog/lpf.sp
.include ../../analog/bias.sp
.param phase=0
.param start=0.35
.option method=trap

vsupply vdd 0 {vdd}
vlogic_high high_in 0 0
vlogic_low low_in 0 {vdd}
Nhigh_p high high_in vdd vdd pmos_lvt l=20n nfin=1
Nhigh_n high high_in 0 0 nmos_lvt l=20n nfin=1
Nlow_p low low_in vdd vdd pmos_lvt l=20n nfin=1
Nlow_n low low_in 0 0 nmos_lvt l=20n nfin=1

* reference from a pad driver through 1 kohm
vref_source ref_drive_in 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Nref_drive_p ref_drive ref_drive_in vdd vdd pmos_lvt l=20n nfin=4
Nref_drive_n ref_drive ref_drive_in 0 0 nmos_lvt l=20n nfin=4
rref ref_drive ref 1k
cref ref 0 0.3f

* delayed copy through the same driver and source impedance
vfb_source fb_drive_in 0 pulse(0 {vdd} {1n+phase} 20p 20p 1.98n 4n)
Nfb_drive_p fb_drive fb_drive_in vdd vdd pmos_lvt l=20n nfin=4
Nfb_drive_n fb_drive fb_drive_in 0 0 nmos_lvt l=20n nfin=4
rfb fb_drive fb 1k
cfb fb 0 0.3f

xbias high ibias vmid vlo vhi vdd 0 bias
xpfd ref fb up upb dn dnb wide vdd 0 pfd
.ic v(xpfd.up_q)=0 v(xpfd.dn_q)=0 v(xpfd.up_qb)={vdd} v(xpfd.dn_qb)={vdd}
xcp up upb dn dnb high low ibias out held vdd 0 cp
vcharge_meter out ctrl 0
xlpf ctrl held low low vmid vdd 0 lpf
cring ctrl 0 2f
* the filter floats with the pump idle, so it starts from initial conditions
.ic v(ctrl)={start} v(out)={start} v(held)={start} v(xlpf.series)={start}

.control
set phases = ( 0 50p -50p )
set starts = ( 0.35 0.25 0.45 )
foreach s $starts
  foreach p $phases
    if $s ne 0.35
      if $p ne 0
        continue
      end
    end
    alterparam phase = $p
    alterparam start = $s
    reset
    stop after 200000
    tran 0.5p 29n 0 1p
    let tlast = time[length(time)-1]
    meas tran charge_3 integ i(vcharge_meter) from=8.5n to=12.5n
    meas tran charge_4 integ i(vcharge_meter) from=12.5n to=16.5n
    meas tran charge_5 integ i(vcharge_meter) from=16.5n to=20.5n
    meas tran charge_6 integ i(vcharge_meter) from=20.5n to=24.5n
    meas tran charge_7 integ i(vcharge_meter) from=24.5n to=28.5n
    meas tran held_begin find v(held) at=8.5n
    meas tran held_end find v(held) at=28.5n
    let charge = (charge_6 + charge_7)/2
    let offset_ps = 1e12*charge/50e-6
    let held_move = held_end - held_begin
    echo "result phase $p start $s tlast $&tlast charge_per_cycle $&charge offset_ps $&offset_ps held_move $&held_move"
    echo "result cycles $&charge_3 $&charge_4 $&charge_5 $&charge_6 $&charge_7"
  end
end
.endc
.end
