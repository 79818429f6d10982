.subckt outbuf in trim0 trim1 trim2 trim3 trim4 out vdd vss

* input inverter, 2 fins a side as the ring load was sized for
Nna0 n1 in vss vss nmos_lvt l=20n nfin=1
Nna1 n1 in vss vss nmos_lvt l=20n nfin=1
Npa0 n1 in vdd vdd pmos_lvt l=20n nfin=1
Npa1 n1 in vdd vdd pmos_lvt l=20n nfin=1

* trim driver, six single fins a side against threshold spread
Nnb0 n2 n1 vss vss nmos_lvt l=20n nfin=1
Nnb1 n2 n1 vss vss nmos_lvt l=20n nfin=1
Nnb2 n2 n1 vss vss nmos_lvt l=20n nfin=1
Nnb3 n2 n1 vss vss nmos_lvt l=20n nfin=1
Nnb4 n2 n1 vss vss nmos_lvt l=20n nfin=1
Nnb5 n2 n1 vss vss nmos_lvt l=20n nfin=1
Npb0 n2 n1 vdd vdd pmos_lvt l=20n nfin=1
Npb1 n2 n1 vdd vdd pmos_lvt l=20n nfin=1
Npb2 n2 n1 vdd vdd pmos_lvt l=20n nfin=1
Npb3 n2 n1 vdd vdd pmos_lvt l=20n nfin=1
Npb4 n2 n1 vdd vdd pmos_lvt l=20n nfin=1
Npb5 n2 n1 vdd vdd pmos_lvt l=20n nfin=1

* trim bank on n2
* A high bit hangs nmos-switched caps on n2, which charge only to a threshold below vdd and so
* slow the rising edge. A low bit hangs pmos-switched caps, which slow the falling edge.
* The pmos caps are twice the nmos caps to balance the branches at tt, each less 0.1 fF of wire.
* The switch gates are fed through 10 kOhm onto a local cap so that they hold still while n2 swings,
* because without it the step followed the impedance of the trim driver.
* bit 0, 1 fin a side
rgate0 trim0 gate0 {10k*rscale}
cgate0 gate0 vss {1.25f*cscale}
Nsw0 low0 gate0 n2 vss nmos_lvt l=20n nfin=1
Nps0 high0 gate0 n2 vdd pmos_lvt l=20n nfin=1
clow0 low0 vss {0.25f*cscale}
chigh0 high0 vss {0.6f*cscale}
* bit 1, 2 fins a side
rgate1 trim1 gate1 {10k*rscale}
cgate1 gate1 vss {2.5f*cscale}
Nsw1 low1 gate1 n2 vss nmos_lvt l=20n nfin=2
Nps1 high1 gate1 n2 vdd pmos_lvt l=20n nfin=2
clow1 low1 vss {0.6f*cscale}
chigh1 high1 vss {1.3f*cscale}
* bit 2, 4 fins a side
rgate2 trim2 gate2 {10k*rscale}
cgate2 gate2 vss {5f*cscale}
Nsw2 low2 gate2 n2 vss nmos_lvt l=20n nfin=4
Nps2 high2 gate2 n2 vdd pmos_lvt l=20n nfin=4
clow2 low2 vss {1.3f*cscale}
chigh2 high2 vss {2.7f*cscale}
* bit 3, 8 fins a side in 2 devices, whose threshold sets the charge of the cap
rgate3 trim3 gate3 {10k*rscale}
cgate3 gate3 vss {10f*cscale}
Nsw3a low3 gate3 n2 vss nmos_lvt l=20n nfin=4
Nsw3b low3 gate3 n2 vss nmos_lvt l=20n nfin=4
Nps3a high3 gate3 n2 vdd pmos_lvt l=20n nfin=4
Nps3b high3 gate3 n2 vdd pmos_lvt l=20n nfin=4
clow3 low3 vss {2.7f*cscale}
chigh3 high3 vss {5.5f*cscale}
* bit 4, 16 fins a side in 4 devices, whose threshold sets the charge of the cap
rgate4 trim4 gate4 {10k*rscale}
cgate4 gate4 vss {20f*cscale}
Nsw4a low4 gate4 n2 vss nmos_lvt l=20n nfin=4
Nsw4b low4 gate4 n2 vss nmos_lvt l=20n nfin=4
Nsw4c low4 gate4 n2 vss nmos_lvt l=20n nfin=4
Nsw4d low4 gate4 n2 vss nmos_lvt l=20n nfin=4
Nps4a high4 gate4 n2 vdd pmos_lvt l=20n nfin=4
Nps4b high4 gate4 n2 vdd pmos_lvt l=20n nfin=4
Nps4c high4 gate4 n2 vdd pmos_lvt l=20n nfin=4
Nps4d high4 gate4 n2 vdd pmos_lvt l=20n nfin=4
clow4 low4 vss {5.5f*cscale}
chigh4 high4 vss {11.1f*cscale}

* bleeders give a parked cap a dc path, which the operating point needs
rlow0 low0 n2 {100meg*rscale}
rhigh0 high0 n2 {100meg*rscale}
rlow1 low1 n2 {100meg*rscale}
rhigh1 high1 n2 {100meg*rscale}
rlow2 low2 n2 {100meg*rscale}
rhigh2 high2 n2 {100meg*rscale}
rlow3 low3 n2 {100meg*rscale}
rhigh3 high3 n2 {100meg*rscale}
rlow4 low4 n2 {100meg*rscale}
rhigh4 high4 n2 {100meg*rscale}

* second inverter, twelve single fins a side against the slow edges of n2
Nnc0 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnc1 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnc2 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnc3 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnc4 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnc5 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnc6 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnc7 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnc8 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnc9 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnc10 n3 n2 vss vss nmos_lvt l=20n nfin=1
Nnc11 n3 n2 vss vss nmos_lvt l=20n nfin=1
Npc0 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Npc1 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Npc2 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Npc3 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Npc4 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Npc5 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Npc6 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Npc7 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Npc8 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Npc9 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Npc10 n3 n2 vdd vdd pmos_lvt l=20n nfin=1
Npc11 n3 n2 vdd vdd pmos_lvt l=20n nfin=1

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
cw_gate0 gate0 vss {cwire}
cw_gate1 gate1 vss {cwire}
cw_gate2 gate2 vss {cwire}
cw_gate3 gate3 vss {cwire}
cw_gate4 gate4 vss {cwire}
cw_low0 low0 vss {cwire}
cw_low1 low1 vss {cwire}
cw_low2 low2 vss {cwire}
cw_low3 low3 vss {cwire}
cw_low4 low4 vss {cwire}
cw_high0 high0 vss {cwire}
cw_high1 high1 vss {cwire}
cw_high2 high2 vss {cwire}
cw_high3 high3 vss {cwire}
cw_high4 high4 vss {cwire}
.ends
