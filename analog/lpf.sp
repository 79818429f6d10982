.subckt lpf ctrl held hold preset vmid vdd vss
* zero resistor, 8.2 kohm. The pump current follows the bias resistor, so ip*r and the crossover stay put
* while the zero moves with r*c1. At ss and 125 c with both passives 20 % low and the least gain the crossover
* is 1.4 times the zero, and at ff with both 20 % high the bandwidth stays under 15 mhz. The zero goes no lower,
* because the slowest closed-loop pole lies near it and sets the relock at ss
rzero ctrl series {8.2k*rscale}

* hold switch, a transmission gate, because the pmos alone has only v(held) of gate drive and added 3.5 kohm
* to rzero at the low window end at ss and -40 c. pmos 240 fins for under 75 ohm at the high end; nmos 16 fins
* for under 0.5 kohm at the low end. The nmos gate sits at 0 v in standby and leaks about 1 pa a fin into c1 at
* ss, so it is no larger than the low end needs.
Nhold series hold held held pmos_lvt l=20n nfin=240
Nholdn series holdb held vss nmos_lvt l=20n nfin=16
Nhold_inv_p holdb hold vdd vdd pmos_lvt l=20n nfin=1
Nhold_inv_n holdb hold vss vss nmos_lvt l=20n nfin=1
c1 held vss {10p*cscale}
* c2 at 0.25 pf moves the pole of r and c2 up, for about 2 degrees more margin where it is least
c2 ctrl vss {0.25p*cscale}

* preset switch, 16 fins: about 2 kohm with 0.35 v of drive
Npreset ctrl preset vmid vss nmos_lvt l=20n nfin=16
* preset path to c1, 8 fins: bypasses r, and the hold switch, whose gate drive is only v(held) and so
* near zero on a discharged filter. Its gate leaks c1 in standby, 1 pa a fin at ss, so it is kept small.
Nbypass ctrl preset held vss nmos_lvt l=20n nfin=8

* wire load
cw_series series vss {cwire}
cw_holdb holdb vss {cwire}
.ends
