* dutydet offset at half supply, in0 a dc step away from vdd/2, chop alternating, read after a corner header
.include ../../analog/dutydet.sp

vdd vdd 0 {vdd}
vlo vlosource 0 0.25
rlo vlosource vlo 10k
vhi vhisource 0 0.45
rhi vhisource vhi 10k
vhigh high 0 {vdd}
vlow low 0 0

* reference clock through two inverters, rising at 2 ns and every 4 ns after
vclock clocksource 0 pulse(0 {vdd} 2n 20p 20p 1980p 4n)
rclock clocksource clockgate 1k
Nc1 clockmid clockgate 0 0 nmos_lvt l=20n nfin=1
Nc2 clockmid clockgate vdd vdd pmos_lvt l=20n nfin=1
Nc3 clk clockmid 0 0 nmos_lvt l=20n nfin=4
Nc4 clk clockmid vdd vdd pmos_lvt l=20n nfin=4
cw1 clockgate 0 {cwire}
cw2 clockmid 0 {cwire}

* chop toggles 100 ps after every rising clk edge, as from a flip-flop on the reference
vchop chopsource 0 pulse(0 {vdd} 2.1n 20p 20p 3980p 8n)
rchop chopsource chop 1k

* case 0, in0 -0.5 mV from half supply, select 0
vphase0 phasesource0 0 {0.5*vdd+-0.5m}
rphase0 phasesource0 phase0 1k
rctrl0 low ctrl0 1k
rsel0_0 low sel0_0 1k
rsel0_1 low sel0_1 1k
rsel0_2 low sel0_2 1k
rsel0_3 low sel0_3 1k
x0 phase0 phase0 phase0 phase0 phase0 phase0 phase0 phase0 ctrl0 vlo vhi sel0_0 sel0_1 sel0_2 sel0_3 chop clk dec0 vdd 0 dutydet
cdec0 dec0 0 0.5f

* case 1, in0 -0.2 mV from half supply, select 0
vphase1 phasesource1 0 {0.5*vdd+-0.2m}
rphase1 phasesource1 phase1 1k
rctrl1 low ctrl1 1k
rsel1_0 low sel1_0 1k
rsel1_1 low sel1_1 1k
rsel1_2 low sel1_2 1k
rsel1_3 low sel1_3 1k
x1 phase1 phase1 phase1 phase1 phase1 phase1 phase1 phase1 ctrl1 vlo vhi sel1_0 sel1_1 sel1_2 sel1_3 chop clk dec1 vdd 0 dutydet
cdec1 dec1 0 0.5f

* case 2, in0 +0.0 mV from half supply, select 0
vphase2 phasesource2 0 {0.5*vdd+0.0m}
rphase2 phasesource2 phase2 1k
rctrl2 low ctrl2 1k
rsel2_0 low sel2_0 1k
rsel2_1 low sel2_1 1k
rsel2_2 low sel2_2 1k
rsel2_3 low sel2_3 1k
x2 phase2 phase2 phase2 phase2 phase2 phase2 phase2 phase2 ctrl2 vlo vhi sel2_0 sel2_1 sel2_2 sel2_3 chop clk dec2 vdd 0 dutydet
cdec2 dec2 0 0.5f

* case 3, in0 +0.2 mV from half supply, select 0
vphase3 phasesource3 0 {0.5*vdd+0.2m}
rphase3 phasesource3 phase3 1k
rctrl3 low ctrl3 1k
rsel3_0 low sel3_0 1k
rsel3_1 low sel3_1 1k
rsel3_2 low sel3_2 1k
rsel3_3 low sel3_3 1k
x3 phase3 phase3 phase3 phase3 phase3 phase3 phase3 phase3 ctrl3 vlo vhi sel3_0 sel3_1 sel3_2 sel3_3 chop clk dec3 vdd 0 dutydet
cdec3 dec3 0 0.5f

* case 4, in0 +0.5 mV from half supply, select 0
vphase4 phasesource4 0 {0.5*vdd+0.5m}
rphase4 phasesource4 phase4 1k
rctrl4 low ctrl4 1k
rsel4_0 low sel4_0 1k
rsel4_1 low sel4_1 1k
rsel4_2 low sel4_2 1k
rsel4_3 low sel4_3 1k
x4 phase4 phase4 phase4 phase4 phase4 phase4 phase4 phase4 ctrl4 vlo vhi sel4_0 sel4_1 sel4_2 sel4_3 chop clk dec4 vdd 0 dutydet
cdec4 dec4 0 0.5f

* filters start at their settled values
.ic v(x0.avg0)={0.5*vdd+-0.5m} v(x0.avg1)={0.5*vdd+-0.5m} v(x0.avg2)={0.5*vdd+-0.5m} v(x0.avg3)={0.5*vdd+-0.5m} v(x0.avg4)={0.5*vdd+-0.5m} v(x0.avg5)={0.5*vdd+-0.5m} v(x0.avg6)={0.5*vdd+-0.5m} v(x0.avg7)={0.5*vdd+-0.5m} v(x0.plus)={0.5*vdd+-0.5m} v(x0.minus)={0.5*vdd} v(x0.ref)={0.5*vdd} v(x1.avg0)={0.5*vdd+-0.2m} v(x1.avg1)={0.5*vdd+-0.2m} v(x1.avg2)={0.5*vdd+-0.2m} v(x1.avg3)={0.5*vdd+-0.2m} v(x1.avg4)={0.5*vdd+-0.2m} v(x1.avg5)={0.5*vdd+-0.2m} v(x1.avg6)={0.5*vdd+-0.2m} v(x1.avg7)={0.5*vdd+-0.2m} v(x1.plus)={0.5*vdd+-0.2m} v(x1.minus)={0.5*vdd} v(x1.ref)={0.5*vdd} v(x2.avg0)={0.5*vdd+0.0m} v(x2.avg1)={0.5*vdd+0.0m} v(x2.avg2)={0.5*vdd+0.0m} v(x2.avg3)={0.5*vdd+0.0m} v(x2.avg4)={0.5*vdd+0.0m} v(x2.avg5)={0.5*vdd+0.0m} v(x2.avg6)={0.5*vdd+0.0m} v(x2.avg7)={0.5*vdd+0.0m} v(x2.plus)={0.5*vdd+0.0m} v(x2.minus)={0.5*vdd} v(x2.ref)={0.5*vdd} v(x3.avg0)={0.5*vdd+0.2m} v(x3.avg1)={0.5*vdd+0.2m} v(x3.avg2)={0.5*vdd+0.2m} v(x3.avg3)={0.5*vdd+0.2m} v(x3.avg4)={0.5*vdd+0.2m} v(x3.avg5)={0.5*vdd+0.2m} v(x3.avg6)={0.5*vdd+0.2m} v(x3.avg7)={0.5*vdd+0.2m} v(x3.plus)={0.5*vdd+0.2m} v(x3.minus)={0.5*vdd} v(x3.ref)={0.5*vdd} v(x4.avg0)={0.5*vdd+0.5m} v(x4.avg1)={0.5*vdd+0.5m} v(x4.avg2)={0.5*vdd+0.5m} v(x4.avg3)={0.5*vdd+0.5m} v(x4.avg4)={0.5*vdd+0.5m} v(x4.avg5)={0.5*vdd+0.5m} v(x4.avg6)={0.5*vdd+0.5m} v(x4.avg7)={0.5*vdd+0.5m} v(x4.plus)={0.5*vdd+0.5m} v(x4.minus)={0.5*vdd} v(x4.ref)={0.5*vdd}

.option method=trap
.tran 0.5p 18500p 0 1p uic

* dec 1.5 ns after each rising clk edge, chop low at the first edge
.meas tran dec0_0 find v(dec0) at=3500p
.meas tran dec0_1 find v(dec0) at=7500p
.meas tran dec0_2 find v(dec0) at=11500p
.meas tran dec0_3 find v(dec0) at=15500p
.meas tran dec1_0 find v(dec1) at=3500p
.meas tran dec1_1 find v(dec1) at=7500p
.meas tran dec1_2 find v(dec1) at=11500p
.meas tran dec1_3 find v(dec1) at=15500p
.meas tran dec2_0 find v(dec2) at=3500p
.meas tran dec2_1 find v(dec2) at=7500p
.meas tran dec2_2 find v(dec2) at=11500p
.meas tran dec2_3 find v(dec2) at=15500p
.meas tran dec3_0 find v(dec3) at=3500p
.meas tran dec3_1 find v(dec3) at=7500p
.meas tran dec3_2 find v(dec3) at=11500p
.meas tran dec3_3 find v(dec3) at=15500p
.meas tran dec4_0 find v(dec4) at=3500p
.meas tran dec4_1 find v(dec4) at=7500p
.meas tran dec4_2 find v(dec4) at=11500p
.meas tran dec4_3 find v(dec4) at=15500p

.control
stop after 100000
run
let lastt = time[length(time)-1]
echo "end $&lastt of 18500p"
.endc
.end
