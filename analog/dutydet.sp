.subckt dutydet in0 in1 in2 in3 in4 in5 in6 in7 ctrl vlo vhi sel0 sel1 sel2 sel3 chop clk dec vdd vss

* first averaging section, one for each phase
r0 in0 avg0 {40k*rscale}
c0 avg0 vss {150f*cscale}
r1 in1 avg1 {40k*rscale}
c1 avg1 vss {150f*cscale}
r2 in2 avg2 {40k*rscale}
c2 avg2 vss {150f*cscale}
r3 in3 avg3 {40k*rscale}
c3 avg3 vss {150f*cscale}
r4 in4 avg4 {40k*rscale}
c4 avg4 vss {150f*cscale}
r5 in5 avg5 {40k*rscale}
c5 avg5 vss {150f*cscale}
r6 in6 avg6 {40k*rscale}
c6 avg6 vss {150f*cscale}
r7 in7 avg7 {40k*rscale}
c7 avg7 vss {150f*cscale}

* half supply with the same source resistance as a phase input
rtop vdd ref {80k*rscale}
rbottom ref vss {80k*rscale}
cref ref vss {150f*cscale}

* select inverters, 1 fin, static
Nsi0 sel0b sel0 vss vss nmos_lvt l=20n nfin=1
Npsi0 sel0b sel0 vdd vdd pmos_lvt l=20n nfin=1
Nsi1 sel1b sel1 vss vss nmos_lvt l=20n nfin=1
Npsi1 sel1b sel1 vdd vdd pmos_lvt l=20n nfin=1
Nsi2 sel2b sel2 vss vss nmos_lvt l=20n nfin=1
Npsi2 sel2b sel2 vdd vdd pmos_lvt l=20n nfin=1
Nsi3 sel3b sel3 vss vss nmos_lvt l=20n nfin=1
Npsi3 sel3b sel3 vdd vdd pmos_lvt l=20n nfin=1

* phase tree, nmos only because every phase average sits near half supply
Nt01a avg0 sel0b tree01 vss nmos_lvt l=20n nfin=1
Nt01b avg1 sel0 tree01 vss nmos_lvt l=20n nfin=1
Nt23a avg2 sel0b tree23 vss nmos_lvt l=20n nfin=1
Nt23b avg3 sel0 tree23 vss nmos_lvt l=20n nfin=1
Nt45a avg4 sel0b tree45 vss nmos_lvt l=20n nfin=1
Nt45b avg5 sel0 tree45 vss nmos_lvt l=20n nfin=1
Nt67a avg6 sel0b tree67 vss nmos_lvt l=20n nfin=1
Nt67b avg7 sel0 tree67 vss nmos_lvt l=20n nfin=1
Nt03a tree01 sel1b tree03 vss nmos_lvt l=20n nfin=1
Nt03b tree23 sel1 tree03 vss nmos_lvt l=20n nfin=1
Nt47a tree45 sel1b tree47 vss nmos_lvt l=20n nfin=1
Nt47b tree67 sel1 tree47 vss nmos_lvt l=20n nfin=1
Nt07a tree03 sel2b phase vss nmos_lvt l=20n nfin=1
Nt07b tree47 sel2 phase vss nmos_lvt l=20n nfin=1

* plus input, phase or ctrl
Npl0 phase sel3b plusin vss nmos_lvt l=20n nfin=1
Npl1 ctrl sel3 plusin vss nmos_lvt l=20n nfin=1
Nppl1 ctrl sel3b plusin vdd pmos_lvt l=20n nfin=1

* minus input, half supply or a window end
Nwl window sel0b vlo vss nmos_lvt l=20n nfin=1
Npwl window sel0 vlo vdd pmos_lvt l=20n nfin=1
Nwh window sel0 vhi vss nmos_lvt l=20n nfin=1
Npwh window sel0b vhi vdd pmos_lvt l=20n nfin=1
Nmi0 ref sel3b minusin vss nmos_lvt l=20n nfin=1
Nmi1 window sel3 minusin vss nmos_lvt l=20n nfin=1
Npmi1 window sel3b minusin vdd pmos_lvt l=20n nfin=1

* second section, shared, so the kickback meets the same 200 fF on both inputs
rplus plusin plus {40k*rscale}
cplus plus vss {200f*cscale}
rminus minusin minus {40k*rscale}
cminus minus vss {200f*cscale}

* chop held while clk is high, so a chop change after the rising edge waits for the reset phase
Nck clkb clk vss vss nmos_lvt l=20n nfin=1
Npck clkb clk vdd vdd pmos_lvt l=20n nfin=1
Nhd chop clkb chopin vss nmos_lvt l=20n nfin=1
Nphd chop clk chopin vdd pmos_lvt l=20n nfin=1
Nh1 chopbar chopin vss vss nmos_lvt l=20n nfin=1
Nph1 chopbar chopin vdd vdd pmos_lvt l=20n nfin=1
Nh2 chopped chopbar vss vss nmos_lvt l=20n nfin=1
Nph2 chopped chopbar vdd vdd pmos_lvt l=20n nfin=1
Nhf chopped clk chopin vss nmos_lvt l=20n nfin=1
Nphf chopped clkb chopin vdd pmos_lvt l=20n nfin=1

* input chopper, 2 fins to settle the kickback within the decision
Ncp0 plus chopbar inp vss nmos_lvt l=20n nfin=2
Npcp0 plus chopped inp vdd pmos_lvt l=20n nfin=2
Ncp1 minus chopped inp vss nmos_lvt l=20n nfin=2
Npcp1 minus chopbar inp vdd pmos_lvt l=20n nfin=2
Ncm0 minus chopbar inm vss nmos_lvt l=20n nfin=2
Npcm0 minus chopped inm vdd pmos_lvt l=20n nfin=2
Ncm1 plus chopped inm vss nmos_lvt l=20n nfin=2
Npcm1 plus chopbar inm vdd pmos_lvt l=20n nfin=2

* strongarm tail, 4 fins
Ntail tail clk vss vss nmos_lvt l=20n nfin=4

* input pair, eight single-fin devices a side, about 6 mV of offset sigma
Nip0 drainp inp tail vss nmos_lvt l=20n nfin=1
Nip1 drainp inp tail vss nmos_lvt l=20n nfin=1
Nip2 drainp inp tail vss nmos_lvt l=20n nfin=1
Nip3 drainp inp tail vss nmos_lvt l=20n nfin=1
Nip4 drainp inp tail vss nmos_lvt l=20n nfin=1
Nip5 drainp inp tail vss nmos_lvt l=20n nfin=1
Nip6 drainp inp tail vss nmos_lvt l=20n nfin=1
Nip7 drainp inp tail vss nmos_lvt l=20n nfin=1
Nim0 drainm inm tail vss nmos_lvt l=20n nfin=1
Nim1 drainm inm tail vss nmos_lvt l=20n nfin=1
Nim2 drainm inm tail vss nmos_lvt l=20n nfin=1
Nim3 drainm inm tail vss nmos_lvt l=20n nfin=1
Nim4 drainm inm tail vss nmos_lvt l=20n nfin=1
Nim5 drainm inm tail vss nmos_lvt l=20n nfin=1
Nim6 drainm inm tail vss nmos_lvt l=20n nfin=1
Nim7 drainm inm tail vss nmos_lvt l=20n nfin=1

* latch, two devices a position to halve its share of the offset
Nlp0 xp xm drainp vss nmos_lvt l=20n nfin=1
Nlm0 xm xp drainm vss nmos_lvt l=20n nfin=1
Nplp0 xp xm vdd vdd pmos_lvt l=20n nfin=1
Nplm0 xm xp vdd vdd pmos_lvt l=20n nfin=1
Nlp1 xp xm drainp vss nmos_lvt l=20n nfin=1
Nlm1 xm xp drainm vss nmos_lvt l=20n nfin=1
Nplp1 xp xm vdd vdd pmos_lvt l=20n nfin=1
Nplm1 xm xp vdd vdd pmos_lvt l=20n nfin=1

* reset, 1 fin
Nprxp xp clk vdd vdd pmos_lvt l=20n nfin=1
Nprxm xm clk vdd vdd pmos_lvt l=20n nfin=1
Nprdp drainp clk vdd vdd pmos_lvt l=20n nfin=1
Nprdm drainm clk vdd vdd pmos_lvt l=20n nfin=1

* output swap, inactive while both sides are reset high
Nsp0 xp chopbar setb vss nmos_lvt l=20n nfin=1
Npsp0 xp chopped setb vdd pmos_lvt l=20n nfin=1
Nsp1 xm chopped setb vss nmos_lvt l=20n nfin=1
Npsp1 xm chopbar setb vdd pmos_lvt l=20n nfin=1
Nsm0 xm chopbar resetb vss nmos_lvt l=20n nfin=1
Npsm0 xm chopped resetb vdd pmos_lvt l=20n nfin=1
Nsm1 xp chopped resetb vss nmos_lvt l=20n nfin=1
Npsm1 xp chopbar resetb vdd pmos_lvt l=20n nfin=1

* decision latch, nand pair
Npq0 dec setb vdd vdd pmos_lvt l=20n nfin=1
Npq1 dec decb vdd vdd pmos_lvt l=20n nfin=1
Nq0 dec setb qstack vss nmos_lvt l=20n nfin=2
Nq1 qstack decb vss vss nmos_lvt l=20n nfin=2
Npb0 decb resetb vdd vdd pmos_lvt l=20n nfin=1
Npb1 decb dec vdd vdd pmos_lvt l=20n nfin=1
Nb0 decb resetb bstack vss nmos_lvt l=20n nfin=2
Nb1 bstack dec vss vss nmos_lvt l=20n nfin=2

* wire load
cw_avg0 avg0 vss {cwire}
cw_avg1 avg1 vss {cwire}
cw_avg2 avg2 vss {cwire}
cw_avg3 avg3 vss {cwire}
cw_avg4 avg4 vss {cwire}
cw_avg5 avg5 vss {cwire}
cw_avg6 avg6 vss {cwire}
cw_avg7 avg7 vss {cwire}
cw_ref ref vss {cwire}
cw_sel0b sel0b vss {cwire}
cw_sel1b sel1b vss {cwire}
cw_sel2b sel2b vss {cwire}
cw_sel3b sel3b vss {cwire}
cw_tree01 tree01 vss {cwire}
cw_tree23 tree23 vss {cwire}
cw_tree45 tree45 vss {cwire}
cw_tree67 tree67 vss {cwire}
cw_tree03 tree03 vss {cwire}
cw_tree47 tree47 vss {cwire}
cw_phase phase vss {cwire}
cw_plusin plusin vss {cwire}
cw_plus plus vss {cwire}
cw_window window vss {cwire}
cw_minusin minusin vss {cwire}
cw_minus minus vss {cwire}
cw_clkb clkb vss {cwire}
cw_chopin chopin vss {cwire}
cw_chopbar chopbar vss {cwire}
cw_chopped chopped vss {cwire}
cw_inp inp vss {cwire}
cw_inm inm vss {cwire}
cw_tail tail vss {cwire}
cw_drainp drainp vss {cwire}
cw_drainm drainm vss {cwire}
cw_xp xp vss {cwire}
cw_xm xm vss {cwire}
cw_setb setb vss {cwire}
cw_resetb resetb vss {cwire}
cw_decb decb vss {cwire}
cw_qstack qstack vss {cwire}
cw_bstack bstack vss {cwire}
.ends
