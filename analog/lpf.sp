.subckt lpf ctrl held hold preset vmid vss
rzero ctrl series {8.5k*rscale}
* hold switch, 240 fins: gate swing is only the held voltage, under 0.5 kohm
Nhold series hold held held pmos_lvt l=20n nfin=240
c1 held vss {10p*cscale}
c2 ctrl vss {0.5p*cscale}

* preset switch, 16 fins: about 2 kohm with 0.35 v of drive
Npreset ctrl preset vmid vss nmos_lvt l=20n nfin=16

* wire load
cw_series series vss {cwire}
.ends
