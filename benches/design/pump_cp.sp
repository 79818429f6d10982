pump currents, mismatch, dummy tracking and disabled current against out
.include corner.spice
.include ../../analog/cp.sp
.include ../../analog/lpf.sp
.include ../../analog/bias.sp
.param vout=0.35
.param enable=1
.option method=trap

vsupply vdd 0 {vdd}
venable en_in 0 {vdd*(1-enable)}
Nen_p en en_in vdd vdd pmos_lvt l=20n nfin=1
Nen_n en en_in 0 0 nmos_lvt l=20n nfin=1
vlow low 0 0

xbias en ibias_source vmid vlo vhi vdd 0 bias
vbias_meter ibias_source ibias 0

* pulses: both on 20 to 22 ns, up alone 28 ns, dn alone 34 ns, each drive inverted once
vup_in up_in 0 pwl(0 {vdd} 20n {vdd} 20.02n 0 22n 0 22.02n {vdd} 28n {vdd} 28.02n 0 28.5n 0 28.52n {vdd})
vupb_in upb_in 0 pwl(0 0 20n 0 20.02n {vdd} 22n {vdd} 22.02n 0 28n 0 28.02n {vdd} 28.5n {vdd} 28.52n 0)
vdn_in dn_in 0 pwl(0 {vdd} 20n {vdd} 20.02n 0 22n 0 22.02n {vdd} 34n {vdd} 34.02n 0 34.5n 0 34.52n {vdd})
vdnb_in dnb_in 0 pwl(0 0 20n 0 20.02n {vdd} 22n {vdd} 22.02n 0 34n 0 34.02n {vdd} 34.5n {vdd} 34.52n 0)
Nup_p up up_in vdd vdd pmos_lvt l=20n nfin=2
Nup_n up up_in 0 0 nmos_lvt l=20n nfin=2
Nupb_p upb upb_in vdd vdd pmos_lvt l=20n nfin=2
Nupb_n upb upb_in 0 0 nmos_lvt l=20n nfin=2
Ndn_p dn dn_in vdd vdd pmos_lvt l=20n nfin=2
Ndn_n dn dn_in 0 0 nmos_lvt l=20n nfin=2
Ndnb_p dnb dnb_in vdd vdd pmos_lvt l=20n nfin=2
Ndnb_n dnb dnb_in 0 0 nmos_lvt l=20n nfin=2

xcp up upb dn dnb en low ibias out held vdd 0 cp
xlpf out held low low vmid vdd 0 lpf

* out is forced, its source current is the pump current
vout out 0 {vout}

.control
set levels = ( 0.2 0.25 0.3 0.35 0.4 0.45 0.5 )
foreach v $levels
  alterparam vout = $v
  reset
  stop after 200000
  tran 0.5p 40n 0 1p
  let tlast = time[length(time)-1]
  meas tran i_both avg i(vout) from=20.5n to=21.9n
  meas tran i_up avg i(vout) from=28.15n to=28.45n
  meas tran i_dn avg i(vout) from=34.15n to=34.45n
  meas tran i_idle avg i(vout) from=18n to=19.9n
  meas tran dummy_idle find v(xcp.dummy) at=19.9n
  meas tran dummy_late find v(xcp.dummy) at=39.9n
  meas tran vbp_idle find v(xcp.vbp) at=19.9n
  meas tran i_supply avg i(vsupply) from=10n to=19.9n
  meas tran i_bias avg i(vbias_meter) from=10n to=19.9n
  let up_current = i_up
  let dn_current = -i_dn
  let mismatch_pct = 100*i_both/(0.5*(up_current+dn_current))
  let pulse_mismatch_pct = 100*(up_current-dn_current)/(0.5*(up_current+dn_current))
  let dummy_error = dummy_idle - $v
  let dummy_error_late = dummy_late - $v
  echo "result out $v tlast $&tlast up $&up_current dn $&dn_current mismatch_pct $&mismatch_pct pulse_mismatch_pct $&pulse_mismatch_pct"
  echo "result out $v dummy_error $&dummy_error dummy_error_late $&dummy_error_late vbp $&vbp_idle idle $&i_idle supply $&i_supply bias $&i_bias"
end

alterparam vout = 0.35
alterparam enable = 0
reset
op
echo "result disabled supply current"
print i(vsupply) i(vout)
.endc
.end
