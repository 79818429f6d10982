.subckt outbuf in trim0 trim1 trim2 trim3 trim4 out vdd vss

* input inverter, 2 fins a side as the ring load was sized for
Nna0 n1 in vss vss nmos_lvt l=20n nfin=1
Nna1 n1 in vss vss nmos_lvt l=20n nfin=1
Npa0 n1 in vdd vdd pmos_lvt l=20n nfin=1
Npa1 n1 in vdd vdd pmos_lvt l=20n nfin=1

* trim driver, six fins a side on n1 as before, split in two
* n2 sets the rising edge of out and n4 the falling edge, so a code moves the falling edge only
Nnb0 n2 n1 vss vss nmos_lvt l=20n nfin=1
Nnb1 n2 n1 vss vss nmos_lvt l=20n nfin=1
Nnb2 n2 n1 vss vss nmos_lvt l=20n nfin=1
Npb0 n2 n1 vdd vdd pmos_lvt l=20n nfin=1
Nne0 n4 n1 vss vss nmos_lvt l=20n nfin=1
Nne1 n4 n1 vss vss nmos_lvt l=20n nfin=1
Nne2 n4 n1 vss vss nmos_lvt l=20n nfin=1
Npe0 n4 n1 vdd vdd pmos_lvt l=20n nfin=1
Npe1 n4 n1 vdd vdd pmos_lvt l=20n nfin=1
Npe2 n4 n1 vdd vdd pmos_lvt l=20n nfin=1
Npe3 n4 n1 vdd vdd pmos_lvt l=20n nfin=1
Npe4 n4 n1 vdd vdd pmos_lvt l=20n nfin=1

* trim bank on n4
* A low bit hangs pmos-switched caps on n4 and slows its falling edge. The delay driver has a strong
* pull-up to recharge them in the high half, because with an even one they stayed partly discharged
* at ss and the duty stopped rising at the low codes. Each cap is its weight less the 0.15 fF of wire.
* The switch gates are fed through 10 kOhm onto a local cap so that they hold still while n4 swings,
* because without it the step followed the impedance of the trim driver.
* bit 0, 1 fin
rgate0 trim0 gate0 {10k*rscale}
cgate0 gate0 vss {1.25f*cscale}
Nps0 high0 gate0 n4 vdd pmos_lvt l=20n nfin=1
chigh0 high0 vss {0.15f*cscale}
* bit 1, 2 fins
rgate1 trim1 gate1 {10k*rscale}
cgate1 gate1 vss {2.5f*cscale}
Nps1 high1 gate1 n4 vdd pmos_lvt l=20n nfin=2
chigh1 high1 vss {0.45f*cscale}
* bit 2, 4 fins
rgate2 trim2 gate2 {10k*rscale}
cgate2 gate2 vss {5f*cscale}
Nps2 high2 gate2 n4 vdd pmos_lvt l=20n nfin=4
chigh2 high2 vss {1.06f*cscale}
* bit 3, 8 fins in 2 devices
rgate3 trim3 gate3 {10k*rscale}
cgate3 gate3 vss {10f*cscale}
Nps3a high3 gate3 n4 vdd pmos_lvt l=20n nfin=4
Nps3b high3 gate3 n4 vdd pmos_lvt l=20n nfin=4
chigh3 high3 vss {2.27f*cscale}
* bit 4, 16 fins in 4 devices
rgate4 trim4 gate4 {10k*rscale}
cgate4 gate4 vss {20f*cscale}
Nps4a high4 gate4 n4 vdd pmos_lvt l=20n nfin=4
Nps4b high4 gate4 n4 vdd pmos_lvt l=20n nfin=4
Nps4c high4 gate4 n4 vdd pmos_lvt l=20n nfin=4
Nps4d high4 gate4 n4 vdd pmos_lvt l=20n nfin=4
chigh4 high4 vss {4.62f*cscale}

* bleeders give a parked cap a dc path, which the operating point needs
rhigh0 high0 n4 {100meg*rscale}
rhigh1 high1 n4 {100meg*rscale}
rhigh2 high2 n4 {100meg*rscale}
rhigh3 high3 n4 {100meg*rscale}
rhigh4 high4 n4 {100meg*rscale}

* edge merge, n3 = nor(n2, n4) without the n4 pull-down
* n3 falls on n2 alone, so the rising edge of out does not see the code. Between the fall of n2 and
* the later fall of n4, n3 is held low by its own charge only, for the delay that the code adds.
Npf0 n5 n2 vdd vdd pmos_lvt l=20n nfin=1
Npf1 n5 n2 vdd vdd pmos_lvt l=20n nfin=1
Npf2 n5 n2 vdd vdd pmos_lvt l=20n nfin=1
Npf3 n5 n2 vdd vdd pmos_lvt l=20n nfin=1
Npf4 n5 n2 vdd vdd pmos_lvt l=20n nfin=1
Npf5 n5 n2 vdd vdd pmos_lvt l=20n nfin=1
Npf6 n5 n2 vdd vdd pmos_lvt l=20n nfin=1
Npf7 n5 n2 vdd vdd pmos_lvt l=20n nfin=1
Npf8 n5 n2 vdd vdd pmos_lvt l=20n nfin=1
Npf9 n5 n2 vdd vdd pmos_lvt l=20n nfin=1
Npf10 n5 n2 vdd vdd pmos_lvt l=20n nfin=1
Npf11 n5 n2 vdd vdd pmos_lvt l=20n nfin=1
Npg0 n3 n4 n5 vdd pmos_lvt l=20n nfin=1
Npg1 n3 n4 n5 vdd pmos_lvt l=20n nfin=1
Npg2 n3 n4 n5 vdd pmos_lvt l=20n nfin=1
Npg3 n3 n4 n5 vdd pmos_lvt l=20n nfin=1
Npg4 n3 n4 n5 vdd pmos_lvt l=20n nfin=1
Npg5 n3 n4 n5 vdd pmos_lvt l=20n nfin=1
Npg6 n3 n4 n5 vdd pmos_lvt l=20n nfin=1
Npg7 n3 n4 n5 vdd pmos_lvt l=20n nfin=1
Npg8 n3 n4 n5 vdd pmos_lvt l=20n nfin=1
Npg9 n3 n4 n5 vdd pmos_lvt l=20n nfin=1
Npg10 n3 n4 n5 vdd pmos_lvt l=20n nfin=1
Npg11 n3 n4 n5 vdd pmos_lvt l=20n nfin=1
Nnf0 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnf1 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnf2 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnf3 n3 n2 vss vss nmos_lvt l=20n nfin=1

* output inverter, eight 2-fin devices a side for the 20 fF load
Nnd0 out n3 vss vss nmos_lvt l=20n nfin=2
Nnd1 out n3 vss vss nmos_lvt l=20n nfin=2
Nnd2 out n3 vss vss nmos_lvt l=20n nfin=2
Nnd3 out n3 vss vss nmos_lvt l=20n nfin=2
Nnd4 out n3 vss vss nmos_lvt l=20n nfin=2
Nnd5 out n3 vss vss nmos_lvt l=20n nfin=2
Nnd6 out n3 vss vss nmos_lvt l=20n nfin=2
Nnd7 out n3 vss vss nmos_lvt l=20n nfin=2
Npd0 out n3 vdd vdd pmos_lvt l=20n nfin=2
Npd1 out n3 vdd vdd pmos_lvt l=20n nfin=2
Npd2 out n3 vdd vdd pmos_lvt l=20n nfin=2
Npd3 out n3 vdd vdd pmos_lvt l=20n nfin=2
Npd4 out n3 vdd vdd pmos_lvt l=20n nfin=2
Npd5 out n3 vdd vdd pmos_lvt l=20n nfin=2
Npd6 out n3 vdd vdd pmos_lvt l=20n nfin=2
Npd7 out n3 vdd vdd pmos_lvt l=20n nfin=2

* wire load
cw_n1 n1 vss {cwire}
cw_n2 n2 vss {cwire}
cw_n3 n3 vss {cwire}
cw_n4 n4 vss {cwire}
cw_n5 n5 vss {cwire}
cw_gate0 gate0 vss {cwire}
cw_gate1 gate1 vss {cwire}
cw_gate2 gate2 vss {cwire}
cw_gate3 gate3 vss {cwire}
cw_gate4 gate4 vss {cwire}
cw_high0 high0 vss {cwire}
cw_high1 high1 vss {cwire}
cw_high2 high2 vss {cwire}
cw_high3 high3 vss {cwire}
cw_high4 high4 vss {cwire}
.ends
