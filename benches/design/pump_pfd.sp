pfd pulse widths, reset overlap, skew and wide flag
.include corner.spice
.include ../../analog/pfd.sp
.param phase=0
.option method=trap

vsupply vdd 0 {vdd}

* reference from a pad driver through 1 kohm
vref_source ref_drive_in 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Nref_drive_p ref_drive ref_drive_in vdd vdd pmos_lvt l=20n nfin=4
Nref_drive_n ref_drive ref_drive_in 0 0 nmos_lvt l=20n nfin=4
rref ref_drive ref 1k
cref ref 0 0.3f

* feedback from the divider output inverter, its second falling edge shifted by phase
vfb_source fb_drive_in 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0 {5n+phase} 0 {5.02n+phase} {vdd} 7n {vdd} 7.02n 0 9n 0 9.02n {vdd} 11n {vdd} 11.02n 0)
Nfb_drive_p fb fb_drive_in vdd vdd pmos_lvt l=20n nfin=3
Nfb_drive_n fb fb_drive_in 0 0 nmos_lvt l=20n nfin=3

xpfd ref fb up upb dn dnb wide vdd 0 pfd
* start in the reset state, so the first edge of either input counts
.ic v(xpfd.up_q)=0 v(xpfd.dn_q)=0 v(xpfd.up_qb)={vdd} v(xpfd.dn_qb)={vdd}

* pump steering gate loads, one nand or nor input each
.subckt gate_load a vdd vss
Nload_p1 y a vdd vdd pmos_lvt l=20n nfin=2
Nload_p2 y vss vdd vdd pmos_lvt l=20n nfin=2
Nload_n1 y a m vss nmos_lvt l=20n nfin=2
Nload_n2 m vdd vss vss nmos_lvt l=20n nfin=2
cy y vss 0.3f
.ends
xload_up up vdd 0 gate_load
xload_upb upb vdd 0 gate_load
xload_dn dn vdd 0 gate_load
xload_dnb dnb vdd 0 gate_load
cwide wide 0 1f

* the second falling reference edge is at 5 ns, the flag is read at 7 ns and must clear after 9 ns
.control
set phases = ( 0 10p -10p 20p 50p -50p 100p -100p 110p 200p -200p )
foreach p $phases
  alterparam phase = $p
  reset
  stop after 200000
  tran 0.5p 11n 0 1p
  let tlast = time[length(time)-1]
  let half = 0.5*v(vdd)[0]
  let wide_rise = -1
  let wide_fall = -1
  meas tran ref_fall when v(ref)=$&half fall=1 td=4.5n
  meas tran fb_fall when v(fb)=$&half fall=1 td=4.5n
  meas tran up_start when v(up)=$&half rise=1 td=4.5n
  meas tran dn_start when v(dn)=$&half rise=1 td=4.5n
  meas tran up_end when v(up)=$&half fall=1 td=4.5n
  meas tran dn_end when v(dn)=$&half fall=1 td=4.5n
  meas tran upb_start when v(upb)=$&half fall=1 td=4.5n
  meas tran dnb_start when v(dnb)=$&half fall=1 td=4.5n
  meas tran upb_end when v(upb)=$&half rise=1 td=4.5n
  meas tran dnb_end when v(dnb)=$&half rise=1 td=4.5n
  meas tran wide_sample find v(wide) at=7n
  meas tran wide_low min v(wide) from=5.4n to=8.95n
  meas tran wide_high max v(wide) from=5n to=11n
  meas tran wide_after max v(wide) from=9.2n to=11n
  meas tran wide_rise when v(wide)=$&half rise=1 td=4.5n
  meas tran wide_fall when v(wide)=$&half fall=1 td=4.5n
  let up_width = up_end - up_start
  let dn_width = dn_end - dn_start
  let up_delay = up_start - ref_fall
  let dn_delay = dn_start - fb_fall
  let skew = up_delay - dn_delay
  let up_align = upb_start - up_start
  let dn_align = dnb_start - dn_start
  let up_align_end = upb_end - up_end
  let dn_align_end = dnb_end - dn_end
  echo "result phase $p tlast $&tlast up_width $&up_width dn_width $&dn_width up_delay $&up_delay dn_delay $&dn_delay skew $&skew"
  echo "result phase $p align $&up_align $&dn_align $&up_align_end $&dn_align_end wide_sample $&wide_sample wide_low $&wide_low wide_high $&wide_high wide_after $&wide_after rise $&wide_rise fall $&wide_fall"
end
.endc
.end
