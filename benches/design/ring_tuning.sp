ring tuning curve of one band with real loads, read after a corner header
.include corner.spice
.include ../../analog/ring.sp
.include ../../analog/outbuf.sp
.include ../../analog/div2.sp
.param band=8 ctrl=0.35
.option method=trap

vdd vdd 0 {vdd}
vring ring_supply 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
ven en 0 {vdd}

* band bits and control from 1 kohm and 50 ohm sources
vband0 band0_source 0 {vdd*(band - 2*floor(band/2))}
vband1 band1_source 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2_source 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 band3_source 0 {vdd*floor(band/8)}
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
vctrl ctrl_source 0 {ctrl}
rctrl ctrl_source ctrl 50
cctrl ctrl 0 {0.5p*cscale}

* the ring and its tap buffers have their own supply, for their power
xring ctrl band0 band1 band2 band3 en p0 p1 p2 p3 p4 p5 p6 p7 tap ring_supply 0 ring
xout0 p0 lo lo lo lo hi out0 vdd 0 outbuf
xout1 p1 lo lo lo lo hi out1 vdd 0 outbuf
xout2 p2 lo lo lo lo hi out2 vdd 0 outbuf
xout3 p3 lo lo lo lo hi out3 vdd 0 outbuf
xout4 p4 lo lo lo lo hi out4 vdd 0 outbuf
xout5 p5 lo lo lo lo hi out5 vdd 0 outbuf
xout6 p6 lo lo lo lo hi out6 vdd 0 outbuf
xout7 p7 lo lo lo lo hi out7 vdd 0 outbuf
cout0 out0 0 20f
cout1 out1 0 20f
cout2 out2 0 20f
cout3 out3 0 20f
cout4 out4 0 20f
cout5 out5 0 20f
cout6 out6 0 20f
cout7 out7 0 20f
xdiv2 tap hi half halfb vdd 0 div2

* start in the held state, since the divider has no operating point with en high
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)={vdd} v(p5)={vdd} v(p6)={vdd} v(p7)={vdd}

.control
foreach volts 0.25 0.27 0.35 0.43 0.45
  alterparam ctrl = $volts
  reset
  stop after 4000
  tran 1p 2n 0 1p uic
  let half = v(vdd)[0] / 2
  meas tran first when v(p0)=$&half rise=3
  meas tran last when v(p0)=$&half rise=7
  meas tran ring_current avg i(vring) from=1n to=2n
  let ghz = 4 / (last - first) / 1e9
  let ring_mw = -ring_current * v(vdd)[0] * 1e3
  echo "ctrl $volts"
  print ghz ring_mw time[length(time)-1]
end
.endc
.end
