.subckt lpf ctrl held hold preset vmid vss
* zero resistor, 7.2 kohm: the ring's gain peaks inside the window at ff, and 8.5 kohm put the loop at 16.4 mhz
rzero ctrl series {7.2k*rscale}
* hold switch, 240 fins: gate swing is only the held voltage, under 0.5 kohm
Nhold series hold held held pmos_lvt l=20n nfin=240
c1 held vss {10p*cscale}
c2 ctrl vss {0.5p*cscale}

* preset switch, 16 fins: about 2 kohm with 0.35 v of drive
Npreset ctrl preset vmid vss nmos_lvt l=20n nfin=16
* preset path to c1, 8 fins: bypasses r, and the hold switch, whose gate drive is only v(held) and so
* near zero on a discharged filter. Its gate leaks c1 in standby, 1 pa a fin at ss, so it is kept small.
Nbypass ctrl preset held vss nmos_lvt l=20n nfin=8

* wire load
cw_series series vss {cwire}
.ends
