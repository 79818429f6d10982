* dutydet decisions for four duties and two window cases, chop alternating, read after a corner header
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

.param period=250p edge=15p

* case 0, duty 49.0 % at every phase input through 1 kOhm, select 0
vphase0 phasesource0 0 pulse(0 {vdd} {period/2} {edge} {edge} {0.49*period-edge} {period})
rphase0 phasesource0 phase0 1k
rsel0_0 low sel0_0 1k
rsel0_1 low sel0_1 1k
rsel0_2 low sel0_2 1k
rsel0_3 low sel0_3 1k
vctrl0 ctrlsource0 0 0.35
rctrl0 ctrlsource0 ctrl0 8.5k
cctrl0 ctrl0 0 0.5p
x0 phase0 phase0 phase0 phase0 phase0 phase0 phase0 phase0 ctrl0 vlo vhi sel0_0 sel0_1 sel0_2 sel0_3 chop clk dec0 vdd 0 dutydet
cdec0 dec0 0 0.5f

* case 1, duty 49.5 % at every phase input through 1 kOhm, select 0
vphase1 phasesource1 0 pulse(0 {vdd} {period/2} {edge} {edge} {0.495*period-edge} {period})
rphase1 phasesource1 phase1 1k
rsel1_0 low sel1_0 1k
rsel1_1 low sel1_1 1k
rsel1_2 low sel1_2 1k
rsel1_3 low sel1_3 1k
vctrl1 ctrlsource1 0 0.35
rctrl1 ctrlsource1 ctrl1 8.5k
cctrl1 ctrl1 0 0.5p
x1 phase1 phase1 phase1 phase1 phase1 phase1 phase1 phase1 ctrl1 vlo vhi sel1_0 sel1_1 sel1_2 sel1_3 chop clk dec1 vdd 0 dutydet
cdec1 dec1 0 0.5f

* case 2, duty 50.5 % at every phase input through 1 kOhm, select 0
vphase2 phasesource2 0 pulse(0 {vdd} {period/2} {edge} {edge} {0.505*period-edge} {period})
rphase2 phasesource2 phase2 1k
rsel2_0 low sel2_0 1k
rsel2_1 low sel2_1 1k
rsel2_2 low sel2_2 1k
rsel2_3 low sel2_3 1k
vctrl2 ctrlsource2 0 0.35
rctrl2 ctrlsource2 ctrl2 8.5k
cctrl2 ctrl2 0 0.5p
x2 phase2 phase2 phase2 phase2 phase2 phase2 phase2 phase2 ctrl2 vlo vhi sel2_0 sel2_1 sel2_2 sel2_3 chop clk dec2 vdd 0 dutydet
cdec2 dec2 0 0.5f

* case 3, duty 51.0 % at every phase input through 1 kOhm, select 0
vphase3 phasesource3 0 pulse(0 {vdd} {period/2} {edge} {edge} {0.51*period-edge} {period})
rphase3 phasesource3 phase3 1k
rsel3_0 low sel3_0 1k
rsel3_1 low sel3_1 1k
rsel3_2 low sel3_2 1k
rsel3_3 low sel3_3 1k
vctrl3 ctrlsource3 0 0.35
rctrl3 ctrlsource3 ctrl3 8.5k
cctrl3 ctrl3 0 0.5p
x3 phase3 phase3 phase3 phase3 phase3 phase3 phase3 phase3 ctrl3 vlo vhi sel3_0 sel3_1 sel3_2 sel3_3 chop clk dec3 vdd 0 dutydet
cdec3 dec3 0 0.5f

* case 4, ctrl 0.24 V against vlo, select 8
rphase4 low phase4 1k
rsel4_0 low sel4_0 1k
rsel4_1 low sel4_1 1k
rsel4_2 low sel4_2 1k
rsel4_3 high sel4_3 1k
vctrl4 ctrlsource4 0 0.24
rctrl4 ctrlsource4 ctrl4 8.5k
cctrl4 ctrl4 0 0.5p
x4 phase4 phase4 phase4 phase4 phase4 phase4 phase4 phase4 ctrl4 vlo vhi sel4_0 sel4_1 sel4_2 sel4_3 chop clk dec4 vdd 0 dutydet
cdec4 dec4 0 0.5f

* case 5, ctrl 0.26 V against vlo, select 8
rphase5 low phase5 1k
rsel5_0 low sel5_0 1k
rsel5_1 low sel5_1 1k
rsel5_2 low sel5_2 1k
rsel5_3 high sel5_3 1k
vctrl5 ctrlsource5 0 0.26
rctrl5 ctrlsource5 ctrl5 8.5k
cctrl5 ctrl5 0 0.5p
x5 phase5 phase5 phase5 phase5 phase5 phase5 phase5 phase5 ctrl5 vlo vhi sel5_0 sel5_1 sel5_2 sel5_3 chop clk dec5 vdd 0 dutydet
cdec5 dec5 0 0.5f

* filters start at their settled values
.ic v(x0.avg0)={0.49*vdd} v(x0.avg1)={0.49*vdd} v(x0.avg2)={0.49*vdd} v(x0.avg3)={0.49*vdd} v(x0.avg4)={0.49*vdd} v(x0.avg5)={0.49*vdd} v(x0.avg6)={0.49*vdd} v(x0.avg7)={0.49*vdd} v(x0.plus)={0.49*vdd} v(x0.minus)={0.5*vdd} v(x0.ref)={0.5*vdd} v(ctrl0)=0.35 v(x1.avg0)={0.495*vdd} v(x1.avg1)={0.495*vdd} v(x1.avg2)={0.495*vdd} v(x1.avg3)={0.495*vdd} v(x1.avg4)={0.495*vdd} v(x1.avg5)={0.495*vdd} v(x1.avg6)={0.495*vdd} v(x1.avg7)={0.495*vdd} v(x1.plus)={0.495*vdd} v(x1.minus)={0.5*vdd} v(x1.ref)={0.5*vdd} v(ctrl1)=0.35 v(x2.avg0)={0.505*vdd} v(x2.avg1)={0.505*vdd} v(x2.avg2)={0.505*vdd} v(x2.avg3)={0.505*vdd} v(x2.avg4)={0.505*vdd} v(x2.avg5)={0.505*vdd} v(x2.avg6)={0.505*vdd} v(x2.avg7)={0.505*vdd} v(x2.plus)={0.505*vdd} v(x2.minus)={0.5*vdd} v(x2.ref)={0.5*vdd} v(ctrl2)=0.35 v(x3.avg0)={0.51*vdd} v(x3.avg1)={0.51*vdd} v(x3.avg2)={0.51*vdd} v(x3.avg3)={0.51*vdd} v(x3.avg4)={0.51*vdd} v(x3.avg5)={0.51*vdd} v(x3.avg6)={0.51*vdd} v(x3.avg7)={0.51*vdd} v(x3.plus)={0.51*vdd} v(x3.minus)={0.5*vdd} v(x3.ref)={0.5*vdd} v(ctrl3)=0.35 v(x4.plus)=0.24 v(x4.minus)=0.25 v(ctrl4)=0.24 v(x5.plus)=0.26 v(x5.minus)=0.25 v(ctrl5)=0.26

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
.meas tran dec5_0 find v(dec5) at=3500p
.meas tran dec5_1 find v(dec5) at=7500p
.meas tran dec5_2 find v(dec5) at=11500p
.meas tran dec5_3 find v(dec5) at=15500p

* plus and minus of case 0 just before a rising clk edge against their means over the cycle before
.meas tran plusmean1 avg v(x0.plus) from=2000p to=6000p
.meas tran plusedge1 find v(x0.plus) at=5995p
.meas tran minusmean1 avg v(x0.minus) from=2000p to=6000p
.meas tran minusedge1 find v(x0.minus) at=5995p
.meas tran plusmean2 avg v(x0.plus) from=6000p to=10000p
.meas tran plusedge2 find v(x0.plus) at=9995p
.meas tran minusmean2 avg v(x0.minus) from=6000p to=10000p
.meas tran minusedge2 find v(x0.minus) at=9995p
.meas tran plusmean3 avg v(x0.plus) from=10000p to=14000p
.meas tran plusedge3 find v(x0.plus) at=13995p
.meas tran minusmean3 avg v(x0.minus) from=10000p to=14000p
.meas tran minusedge3 find v(x0.minus) at=13995p
.meas tran plusmean4 avg v(x0.plus) from=14000p to=18000p
.meas tran plusedge4 find v(x0.plus) at=17995p
.meas tran minusmean4 avg v(x0.minus) from=14000p to=18000p
.meas tran minusedge4 find v(x0.minus) at=17995p
.meas tran supply avg i(vdd) from=2n to=18500p

.control
stop after 100000
run
let lastt = time[length(time)-1]
echo "end $&lastt of 18500p"
.endc
.end
