ring held by en low and released at 0.3 ns, with real loads, read after a corner header
.include corner.spice
.include ../../analog/ring.sp
.include ../../analog/outbuf.sp
.include ../../analog/div2.sp
.option method=trap

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
ven en_source 0 pwl(0 0 0.3n 0 0.32n {vdd})
ren en_source en 1k
cen en 0 1f
vctrl ctrl 0 0.25
cctrl ctrl 0 {0.5p*cscale}

xring ctrl lo lo lo lo en p0 p1 p2 p3 p4 p5 p6 p7 tap vdd 0 ring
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

* the phases start at rest, so en low must itself set p0 low and p4 high
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0

.control
stop after 4000
tran 1p 2.3n 0 1p uic
let half = v(vdd)[0] / 2
meas tran held_p0 find v(p0) at=0.28n
meas tran held_p4 find v(p4) at=0.28n
meas tran p0_rise when v(p0)=$&half rise=1 td=0.3n
meas tran p4_fall when v(p4)=$&half fall=1 td=0.3n
meas tran p0_fifth when v(p0)=$&half rise=5 td=0.3n
meas tran p4_fifth when v(p4)=$&half rise=5 td=0.3n
print held_p0 held_p4 time[length(time)-1]
.endc
.end
