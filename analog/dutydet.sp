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

* second section, shared, so the kickback meets the same 200 fF on both inputs
rplus phase plus {40k*rscale}
cplus plus vss {200f*cscale}
rminus ref minus {40k*rscale}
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

* latch buffers, 1 fin, so that the decision latch's state does not load xp and xm unequally;
* driven directly, the previous decision moved the trip by about 3 mV either way at tt
Nxpb xpb xp vss vss nmos_lvt l=20n nfin=1
Npxpb xpb xp vdd vdd pmos_lvt l=20n nfin=1
Nxmb xmb xm vss vss nmos_lvt l=20n nfin=1
Npxmb xmb xm vdd vdd pmos_lvt l=20n nfin=1

* output swap, inactive while both sides are reset low
Nsp0 xpb chopbar set vss nmos_lvt l=20n nfin=1
Npsp0 xpb chopped set vdd pmos_lvt l=20n nfin=1
Nsp1 xmb chopped set vss nmos_lvt l=20n nfin=1
Npsp1 xmb chopbar set vdd pmos_lvt l=20n nfin=1
Nsm0 xmb chopbar reset vss nmos_lvt l=20n nfin=1
Npsm0 xmb chopped reset vdd pmos_lvt l=20n nfin=1
Nsm1 xpb chopped reset vss nmos_lvt l=20n nfin=1
Npsm1 xpb chopbar reset vdd pmos_lvt l=20n nfin=1

* duty decision latch, nor pair, 2-fin pmos in the series pull-ups
Npq0 qstack reset vdd vdd pmos_lvt l=20n nfin=2
Npq1 decm decmb qstack vdd pmos_lvt l=20n nfin=2
Nq0 decm reset vss vss nmos_lvt l=20n nfin=1
Nq1 decm decmb vss vss nmos_lvt l=20n nfin=1
Npb0 bstack set vdd vdd pmos_lvt l=20n nfin=2
Npb1 decmb decm bstack vdd pmos_lvt l=20n nfin=2
Nb0 decmb set vss vss nmos_lvt l=20n nfin=1
Nb1 decmb decm vss vss nmos_lvt l=20n nfin=1

* window inputs, ctrl reaches only gates, and the 20 kOhm and 25 fF on each input keeps the kickback
* equal on both sides whatever drives ctrl, vlo and vhi
rctrlw ctrl ctrlw {20k*rscale}
cctrlw ctrlw vss {25f*cscale}
rvlow vlo vlow {20k*rscale}
cvlow vlow vss {25f*cscale}
rvhiw vhi vhiw {20k*rscale}
cvhiw vhiw vss {25f*cscale}

* window selects, 1 fin, static; pass gates rather than nand stacks, because a stack node between
* two off devices found no operating point at -40 C
Nls lsel sel3 sel0b vss nmos_lvt l=20n nfin=1
Npls lsel sel3b sel0b vdd pmos_lvt l=20n nfin=1
Nlsoff lsel sel3b vss vss nmos_lvt l=20n nfin=1
Nlsb lselb lsel vss vss nmos_lvt l=20n nfin=1
Nplsb lselb lsel vdd vdd pmos_lvt l=20n nfin=1
Nhs hsel sel3 sel0 vss nmos_lvt l=20n nfin=1
Nphs hsel sel3b sel0 vdd pmos_lvt l=20n nfin=1
Nhsoff hsel sel3b vss vss nmos_lvt l=20n nfin=1
Nhsb hselb hsel vss vss nmos_lvt l=20n nfin=1
Nphsb hselb hsel vdd vdd pmos_lvt l=20n nfin=1

* window clocks, each comparator clocked only while its end is selected, 2 fins for the 4-fin tails;
* the pass gates take a buffered clock, because on clk itself their channels to the small gated nodes
* stopped whole-loop runs at ff and -40 C with a time step too small at the reference input
Nwck wclk clkb vss vss nmos_lvt l=20n nfin=2
Npwck wclk clkb vdd vdd pmos_lvt l=20n nfin=2
Nlg lclkg lsel wclk vss nmos_lvt l=20n nfin=2
Nplg lclkg lselb wclk vdd pmos_lvt l=20n nfin=2
Nlgoff lclkg lselb vss vss nmos_lvt l=20n nfin=1
Nlck lclkb lclkg vss vss nmos_lvt l=20n nfin=2
Nplck lclkb lclkg vdd vdd pmos_lvt l=20n nfin=2
Nhg hclkg hsel wclk vss nmos_lvt l=20n nfin=2
Nphg hclkg hselb wclk vdd pmos_lvt l=20n nfin=2
Nhgoff hclkg hselb vss vss nmos_lvt l=20n nfin=1
Nhckb hclkb hclkg vss vss nmos_lvt l=20n nfin=2
Nphckb hclkb hclkg vdd vdd pmos_lvt l=20n nfin=2
Nhck hclk hclkb vss vss nmos_lvt l=20n nfin=2
Nphck hclk hclkb vdd vdd pmos_lvt l=20n nfin=2

* low end comparator, a pmos strongarm because ctrl and vlo sit near 0.2 V, 4-fin tail as in the duty comparator
Nltail ltail lclkb vdd vdd pmos_lvt l=20n nfin=4

* low end input pair, eight single-fin devices a side, about 6 mV of offset sigma as in the duty comparator
Nlip0 ldp ctrlw ltail vdd pmos_lvt l=20n nfin=1
Nlip1 ldp ctrlw ltail vdd pmos_lvt l=20n nfin=1
Nlip2 ldp ctrlw ltail vdd pmos_lvt l=20n nfin=1
Nlip3 ldp ctrlw ltail vdd pmos_lvt l=20n nfin=1
Nlip4 ldp ctrlw ltail vdd pmos_lvt l=20n nfin=1
Nlip5 ldp ctrlw ltail vdd pmos_lvt l=20n nfin=1
Nlip6 ldp ctrlw ltail vdd pmos_lvt l=20n nfin=1
Nlip7 ldp ctrlw ltail vdd pmos_lvt l=20n nfin=1
Nlim0 ldm vlow ltail vdd pmos_lvt l=20n nfin=1
Nlim1 ldm vlow ltail vdd pmos_lvt l=20n nfin=1
Nlim2 ldm vlow ltail vdd pmos_lvt l=20n nfin=1
Nlim3 ldm vlow ltail vdd pmos_lvt l=20n nfin=1
Nlim4 ldm vlow ltail vdd pmos_lvt l=20n nfin=1
Nlim5 ldm vlow ltail vdd pmos_lvt l=20n nfin=1
Nlim6 ldm vlow ltail vdd pmos_lvt l=20n nfin=1
Nlim7 ldm vlow ltail vdd pmos_lvt l=20n nfin=1

* low end latch, two devices a position to halve its share of the offset
Nllp0 lp lm ldp vdd pmos_lvt l=20n nfin=1
Nllm0 lm lp ldm vdd pmos_lvt l=20n nfin=1
Nlnp0 lp lm vss vss nmos_lvt l=20n nfin=1
Nlnm0 lm lp vss vss nmos_lvt l=20n nfin=1
Nllp1 lp lm ldp vdd pmos_lvt l=20n nfin=1
Nllm1 lm lp ldm vdd pmos_lvt l=20n nfin=1
Nlnp1 lp lm vss vss nmos_lvt l=20n nfin=1
Nlnm1 lm lp vss vss nmos_lvt l=20n nfin=1

* low end reset, 1 fin
Nlrp lp lclkb vss vss nmos_lvt l=20n nfin=1
Nlrm lm lclkb vss vss nmos_lvt l=20n nfin=1
Nlrdp ldp lclkb vss vss nmos_lvt l=20n nfin=1
Nlrdm ldm lclkb vss vss nmos_lvt l=20n nfin=1

* low end buffers, 1 fin for the least load on the latch; lm rises when ctrl is above vlo
Nplo0 lsetb lm vdd vdd pmos_lvt l=20n nfin=1
Nlo0 lsetb lm vss vss nmos_lvt l=20n nfin=1
Nplo1 lresetb lp vdd vdd pmos_lvt l=20n nfin=1
Nlo1 lresetb lp vss vss nmos_lvt l=20n nfin=1

* high end comparator, an nmos strongarm, 4-fin tail as in the duty comparator
Nhtail htail hclk vss vss nmos_lvt l=20n nfin=4

* high end input pair, eight single-fin devices a side, about 6 mV of offset sigma as in the duty comparator
Nhip0 hdp ctrlw htail vss nmos_lvt l=20n nfin=1
Nhip1 hdp ctrlw htail vss nmos_lvt l=20n nfin=1
Nhip2 hdp ctrlw htail vss nmos_lvt l=20n nfin=1
Nhip3 hdp ctrlw htail vss nmos_lvt l=20n nfin=1
Nhip4 hdp ctrlw htail vss nmos_lvt l=20n nfin=1
Nhip5 hdp ctrlw htail vss nmos_lvt l=20n nfin=1
Nhip6 hdp ctrlw htail vss nmos_lvt l=20n nfin=1
Nhip7 hdp ctrlw htail vss nmos_lvt l=20n nfin=1
Nhim0 hdm vhiw htail vss nmos_lvt l=20n nfin=1
Nhim1 hdm vhiw htail vss nmos_lvt l=20n nfin=1
Nhim2 hdm vhiw htail vss nmos_lvt l=20n nfin=1
Nhim3 hdm vhiw htail vss nmos_lvt l=20n nfin=1
Nhim4 hdm vhiw htail vss nmos_lvt l=20n nfin=1
Nhim5 hdm vhiw htail vss nmos_lvt l=20n nfin=1
Nhim6 hdm vhiw htail vss nmos_lvt l=20n nfin=1
Nhim7 hdm vhiw htail vss nmos_lvt l=20n nfin=1

* high end latch, two devices a position to halve its share of the offset
Nhlp0 hp hm hdp vss nmos_lvt l=20n nfin=1
Nhlm0 hm hp hdm vss nmos_lvt l=20n nfin=1
Nphlp0 hp hm vdd vdd pmos_lvt l=20n nfin=1
Nphlm0 hm hp vdd vdd pmos_lvt l=20n nfin=1
Nhlp1 hp hm hdp vss nmos_lvt l=20n nfin=1
Nhlm1 hm hp hdm vss nmos_lvt l=20n nfin=1
Nphlp1 hp hm vdd vdd pmos_lvt l=20n nfin=1
Nphlm1 hm hp vdd vdd pmos_lvt l=20n nfin=1

* high end reset, 1 fin
Nphrp hp hclk vdd vdd pmos_lvt l=20n nfin=1
Nphrm hm hclk vdd vdd pmos_lvt l=20n nfin=1
Nphrdp hdp hclk vdd vdd pmos_lvt l=20n nfin=1
Nphrdm hdm hclk vdd vdd pmos_lvt l=20n nfin=1

* low end decision latch, nand pair, 2-fin nmos in the series pull-downs
Npdl0 decl lsetb vdd vdd pmos_lvt l=20n nfin=1
Npdl1 decl declb vdd vdd pmos_lvt l=20n nfin=1
Ndl0 decl lsetb lstack vss nmos_lvt l=20n nfin=2
Ndl1 lstack declb vss vss nmos_lvt l=20n nfin=2
Npdlb0 declb lresetb vdd vdd pmos_lvt l=20n nfin=1
Npdlb1 declb decl vdd vdd pmos_lvt l=20n nfin=1
Ndlb0 declb lresetb lbstack vss nmos_lvt l=20n nfin=2
Ndlb1 lbstack decl vss vss nmos_lvt l=20n nfin=2

* high end buffers, 1 fin for the least load on the latch; hp falls when ctrl is above vhi
Nhpb hpb hp vss vss nmos_lvt l=20n nfin=1
Nphpb hpb hp vdd vdd pmos_lvt l=20n nfin=1
Nhmb hmb hm vss vss nmos_lvt l=20n nfin=1
Nphmb hmb hm vdd vdd pmos_lvt l=20n nfin=1

* high end decision latch, nor pair, 2-fin pmos in the series pull-ups
Npdh0 hstack hmb vdd vdd pmos_lvt l=20n nfin=2
Npdh1 dech dechb hstack vdd pmos_lvt l=20n nfin=2
Ndh0 dech hmb vss vss nmos_lvt l=20n nfin=1
Ndh1 dech dechb vss vss nmos_lvt l=20n nfin=1
Npdhb0 hbstack hpb vdd vdd pmos_lvt l=20n nfin=2
Npdhb1 dechb dech hbstack vdd pmos_lvt l=20n nfin=2
Ndhb0 dechb hpb vss vss nmos_lvt l=20n nfin=1
Ndhb1 dechb dech vss vss nmos_lvt l=20n nfin=1

* output select, 1-fin pass gates; sel3 picks a window decision and sel0 its end
Nol declb sel0b decwb vss nmos_lvt l=20n nfin=1
Npol declb sel0 decwb vdd pmos_lvt l=20n nfin=1
Noh dechb sel0 decwb vss nmos_lvt l=20n nfin=1
Npoh dechb sel0b decwb vdd pmos_lvt l=20n nfin=1
Nom decmb sel3b decsel vss nmos_lvt l=20n nfin=1
Npom decmb sel3 decsel vdd pmos_lvt l=20n nfin=1
Now decwb sel3 decsel vss nmos_lvt l=20n nfin=1
Npow decwb sel3b decsel vdd pmos_lvt l=20n nfin=1

* output inverter, 1 fin into a logic input
Npdec dec decsel vdd vdd pmos_lvt l=20n nfin=1
Ndec dec decsel vss vss nmos_lvt l=20n nfin=1

* wire load
cw_ctrl ctrl vss {cwire}
cw_vlo vlo vss {cwire}
cw_vhi vhi vss {cwire}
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
cw_plus plus vss {cwire}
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
cw_xpb xpb vss {cwire}
cw_xmb xmb vss {cwire}
cw_set set vss {cwire}
cw_reset reset vss {cwire}
cw_ctrlw ctrlw vss {cwire}
cw_vlow vlow vss {cwire}
cw_vhiw vhiw vss {cwire}
cw_lsel lsel vss {cwire}
cw_lselb lselb vss {cwire}
cw_hsel hsel vss {cwire}
cw_hselb hselb vss {cwire}
cw_wclk wclk vss {cwire}
cw_lclkg lclkg vss {cwire}
cw_lclkb lclkb vss {cwire}
cw_hclkg hclkg vss {cwire}
cw_hclkb hclkb vss {cwire}
cw_hclk hclk vss {cwire}
cw_ltail ltail vss {cwire}
cw_ldp ldp vss {cwire}
cw_ldm ldm vss {cwire}
cw_lp lp vss {cwire}
cw_lm lm vss {cwire}
cw_lsetb lsetb vss {cwire}
cw_lresetb lresetb vss {cwire}
cw_htail htail vss {cwire}
cw_hdp hdp vss {cwire}
cw_hdm hdm vss {cwire}
cw_hp hp vss {cwire}
cw_hm hm vss {cwire}
cw_hpb hpb vss {cwire}
cw_hmb hmb vss {cwire}
cw_decm decm vss {cwire}
cw_decmb decmb vss {cwire}
cw_decl decl vss {cwire}
cw_declb declb vss {cwire}
cw_dech dech vss {cwire}
cw_dechb dechb vss {cwire}
cw_decwb decwb vss {cwire}
cw_lstack lstack vss {cwire}
cw_lbstack lbstack vss {cwire}
cw_hstack hstack vss {cwire}
cw_hbstack hbstack vss {cwire}
cw_decsel decsel vss {cwire}
cw_qstack qstack vss {cwire}
cw_bstack bstack vss {cwire}
.ends
