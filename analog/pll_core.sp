* lugsail-clock analog top

.subckt pll_core ref bias_en pump_en ring_en div_en hold preset rstb
+ band0 band1 band2 band3 nsel0 nsel1
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ sel0 sel1 sel2 sel3 chop dclk
+ out0 out1 out2 out3 out4 out5 out6 out7 wide dec ctrl fb tap vdd vss

* bias and references
xbias bias_en ibias vmid vlo vhi vdd vss bias

* detector, pump, filter
xpfd ref fb up upb dn dnb wide vdd vss pfd
xcp up upb dn dnb pump_en hold ibias ctrl held vdd vss cp
xlpf ctrl held hold preset vmid vdd vss lpf

* oscillator
xring ctrl band0 band1 band2 band3 ring_en p0 p1 p2 p3 p4 p5 p6 p7 tap vdd vss ring

* feedback divider
xdiv2 tap div_en half halfb vdd vss div2
xdiv678 half nsel0 nsel1 rstb fb vdd vss div678

* phase outputs
xout0 p0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 out0 vdd vss outbuf
xout1 p1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 out1 vdd vss outbuf
xout2 p2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 out2 vdd vss outbuf
xout3 p3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 out3 vdd vss outbuf
xout4 p4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 out4 vdd vss outbuf
xout5 p5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 out5 vdd vss outbuf
xout6 p6 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 out6 vdd vss outbuf
xout7 p7 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 out7 vdd vss outbuf

* duty detector
xduty out0 out1 out2 out3 out4 out5 out6 out7 ctrl vlo vhi sel0 sel1 sel2 sel3 chop dclk dec vdd vss dutydet

.ends pll_core
