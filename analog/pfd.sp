.subckt pfd ref fb up upb dn dnb wide vdd vss
* input inverters, 2 fins: one gate load on the 1 kohm source
Nref_inp ref_n ref vdd vdd pmos_lvt l=20n nfin=2
Nref_inn ref_n ref vss vss nmos_lvt l=20n nfin=2
Nfb_inp fb_n fb vdd vdd pmos_lvt l=20n nfin=2
Nfb_inn fb_n fb vss vss nmos_lvt l=20n nfin=2

* up flip-flop, 1 fin: d tied high, set on the falling input edge
* the set gate's pull-down has 2 fins so that b has settled when the reset comes a few ps after
* the later input, because a b still falling returns sooner and adds to the net width
Nup_gap1 up_a up_d vdd vdd pmos_lvt l=20n nfin=1
Nup_gap2 up_a up_b vdd vdd pmos_lvt l=20n nfin=1
Nup_gan1 up_a up_d up_ga_stack1 vss nmos_lvt l=20n nfin=1
Nup_gan2 up_ga_stack1 up_b vss vss nmos_lvt l=20n nfin=1
Nup_gbp1 up_b up_a vdd vdd pmos_lvt l=20n nfin=1
Nup_gbp2 up_b ref_n vdd vdd pmos_lvt l=20n nfin=1
Nup_gbp3 up_b reset_b vdd vdd pmos_lvt l=20n nfin=1
Nup_gbn1 up_b up_a up_gb_stack1 vss nmos_lvt l=20n nfin=2
Nup_gbn2 up_gb_stack1 ref_n up_gb_stack2 vss nmos_lvt l=20n nfin=2
Nup_gbn3 up_gb_stack2 reset_b vss vss nmos_lvt l=20n nfin=2
Nup_gcp1 up_c up_b vdd vdd pmos_lvt l=20n nfin=1
Nup_gcp2 up_c ref_n vdd vdd pmos_lvt l=20n nfin=1
Nup_gcp3 up_c up_d vdd vdd pmos_lvt l=20n nfin=1
Nup_gcn1 up_c up_b up_gc_stack1 vss nmos_lvt l=20n nfin=1
Nup_gcn2 up_gc_stack1 ref_n up_gc_stack2 vss nmos_lvt l=20n nfin=1
Nup_gcn3 up_gc_stack2 up_d vss vss nmos_lvt l=20n nfin=1
Nup_gdp1 up_d up_c vdd vdd pmos_lvt l=20n nfin=1
Nup_gdp2 up_d reset_b vdd vdd pmos_lvt l=20n nfin=1
Nup_gdn1 up_d up_c up_gd_stack1 vss nmos_lvt l=20n nfin=1
Nup_gdn2 up_gd_stack1 reset_b vss vss nmos_lvt l=20n nfin=1
* up output latch, 2 fins and a 4-fin pull-down on q: drives reset and output stages
Nup_gqp1 up_q up_b vdd vdd pmos_lvt l=20n nfin=2
Nup_gqp2 up_q up_qb vdd vdd pmos_lvt l=20n nfin=2
Nup_gqn1 up_q up_b up_gq_stack1 vss nmos_lvt l=20n nfin=4
Nup_gqn2 up_gq_stack1 up_qb vss vss nmos_lvt l=20n nfin=4
Nup_gqbp1 up_qb up_c vdd vdd pmos_lvt l=20n nfin=2
Nup_gqbp2 up_qb up_q vdd vdd pmos_lvt l=20n nfin=2
Nup_gqbp3 up_qb reset_b vdd vdd pmos_lvt l=20n nfin=2
Nup_gqbn1 up_qb up_c up_gqb_stack1 vss nmos_lvt l=20n nfin=2
Nup_gqbn2 up_gqb_stack1 up_q up_gqb_stack2 vss nmos_lvt l=20n nfin=2
Nup_gqbn3 up_gqb_stack2 reset_b vss vss nmos_lvt l=20n nfin=2

* dn flip-flop, 1 fin: d tied high, set on the falling input edge, set gate as in up
Ndn_gap1 dn_a dn_d vdd vdd pmos_lvt l=20n nfin=1
Ndn_gap2 dn_a dn_b vdd vdd pmos_lvt l=20n nfin=1
Ndn_gan1 dn_a dn_d dn_ga_stack1 vss nmos_lvt l=20n nfin=1
Ndn_gan2 dn_ga_stack1 dn_b vss vss nmos_lvt l=20n nfin=1
Ndn_gbp1 dn_b dn_a vdd vdd pmos_lvt l=20n nfin=1
Ndn_gbp2 dn_b fb_n vdd vdd pmos_lvt l=20n nfin=1
Ndn_gbp3 dn_b reset_b vdd vdd pmos_lvt l=20n nfin=1
Ndn_gbn1 dn_b dn_a dn_gb_stack1 vss nmos_lvt l=20n nfin=2
Ndn_gbn2 dn_gb_stack1 fb_n dn_gb_stack2 vss nmos_lvt l=20n nfin=2
Ndn_gbn3 dn_gb_stack2 reset_b vss vss nmos_lvt l=20n nfin=2
Ndn_gcp1 dn_c dn_b vdd vdd pmos_lvt l=20n nfin=1
Ndn_gcp2 dn_c fb_n vdd vdd pmos_lvt l=20n nfin=1
Ndn_gcp3 dn_c dn_d vdd vdd pmos_lvt l=20n nfin=1
Ndn_gcn1 dn_c dn_b dn_gc_stack1 vss nmos_lvt l=20n nfin=1
Ndn_gcn2 dn_gc_stack1 fb_n dn_gc_stack2 vss nmos_lvt l=20n nfin=1
Ndn_gcn3 dn_gc_stack2 dn_d vss vss nmos_lvt l=20n nfin=1
Ndn_gdp1 dn_d dn_c vdd vdd pmos_lvt l=20n nfin=1
Ndn_gdp2 dn_d reset_b vdd vdd pmos_lvt l=20n nfin=1
Ndn_gdn1 dn_d dn_c dn_gd_stack1 vss nmos_lvt l=20n nfin=1
Ndn_gdn2 dn_gd_stack1 reset_b vss vss nmos_lvt l=20n nfin=1
* dn output latch, 2 fins and a 4-fin pull-down on q: drives reset and output stages
Ndn_gqp1 dn_q dn_b vdd vdd pmos_lvt l=20n nfin=2
Ndn_gqp2 dn_q dn_qb vdd vdd pmos_lvt l=20n nfin=2
Ndn_gqn1 dn_q dn_b dn_gq_stack1 vss nmos_lvt l=20n nfin=4
Ndn_gqn2 dn_gq_stack1 dn_qb vss vss nmos_lvt l=20n nfin=4
Ndn_gqbp1 dn_qb dn_c vdd vdd pmos_lvt l=20n nfin=2
Ndn_gqbp2 dn_qb dn_q vdd vdd pmos_lvt l=20n nfin=2
Ndn_gqbp3 dn_qb reset_b vdd vdd pmos_lvt l=20n nfin=2
Ndn_gqbn1 dn_qb dn_c dn_gqb_stack1 vss nmos_lvt l=20n nfin=2
Ndn_gqbn2 dn_gqb_stack1 dn_q dn_gqb_stack2 vss nmos_lvt l=20n nfin=2
Ndn_gqbn3 dn_gqb_stack2 reset_b vss vss nmos_lvt l=20n nfin=2

* reset gate, 2 fins: with the flip-flop delays it sets the overlap
Nreset_gp1 reset_b up_q vdd vdd pmos_lvt l=20n nfin=2
Nreset_gp2 reset_b dn_q vdd vdd pmos_lvt l=20n nfin=2
Nreset_gn1 reset_b up_q reset_g_stack1 vss nmos_lvt l=20n nfin=2
Nreset_gn2 reset_g_stack1 dn_q vss vss nmos_lvt l=20n nfin=2
* reset trim load, 2 fins: centres the overlap in 30 to 60 ps from ff to ss
Nreset_trimp reset_trim reset_b vdd vdd pmos_lvt l=20n nfin=2
Nreset_trimn reset_trim reset_b vss vss nmos_lvt l=20n nfin=2

* up outputs, 2 fins: steering gates of the pump
Nup_o1p up_i up_q vdd vdd pmos_lvt l=20n nfin=2
Nup_o1n up_i up_q vss vss nmos_lvt l=20n nfin=2
Nup_o2p up up_i vdd vdd pmos_lvt l=20n nfin=2
Nup_o2n up up_i vss vss nmos_lvt l=20n nfin=2
Nup_tn up_t vdd up_q vss nmos_lvt l=20n nfin=1
Nup_tp up_t vss up_q vdd pmos_lvt l=20n nfin=1
Nup_o3p upb up_t vdd vdd pmos_lvt l=20n nfin=2
Nup_o3n upb up_t vss vss nmos_lvt l=20n nfin=2
* up alignment latch, 1 fin at 40 nm: weak against the drivers
Nup_x1p upb up vdd vdd pmos_lvt l=40n nfin=1
Nup_x1n upb up vss vss nmos_lvt l=40n nfin=1
Nup_x2p up upb vdd vdd pmos_lvt l=40n nfin=1
Nup_x2n up upb vss vss nmos_lvt l=40n nfin=1

* dn outputs, 2 fins: steering gates of the pump
Ndn_o1p dn_i dn_q vdd vdd pmos_lvt l=20n nfin=2
Ndn_o1n dn_i dn_q vss vss nmos_lvt l=20n nfin=2
Ndn_o2p dn dn_i vdd vdd pmos_lvt l=20n nfin=2
Ndn_o2n dn dn_i vss vss nmos_lvt l=20n nfin=2
Ndn_tn dn_t vdd dn_q vss nmos_lvt l=20n nfin=1
Ndn_tp dn_t vss dn_q vdd pmos_lvt l=20n nfin=1
Ndn_o3p dnb dn_t vdd vdd pmos_lvt l=20n nfin=2
Ndn_o3n dnb dn_t vss vss nmos_lvt l=20n nfin=2
* dn alignment latch, 1 fin at 40 nm: weak against the drivers
Ndn_x1p dnb dn vdd vdd pmos_lvt l=40n nfin=1
Ndn_x1n dnb dn vss vss nmos_lvt l=40n nfin=1
Ndn_x2p dn dnb vdd vdd pmos_lvt l=40n nfin=1
Ndn_x2n dn dnb vss vss nmos_lvt l=40n nfin=1

* clear pulse on the falling reference edge, the feedback copy balances the load
Nref_p1p ref_p1 ref_n vdd vdd pmos_lvt l=20n nfin=1
Nref_p1n ref_p1 ref_n vss vss nmos_lvt l=20n nfin=1
Nref_p2p ref_p2 ref_p1 vdd vdd pmos_lvt l=20n nfin=1
Nref_p2n ref_p2 ref_p1 vss vss nmos_lvt l=20n nfin=1
Nref_p3p ref_p3 ref_p2 vdd vdd pmos_lvt l=20n nfin=1
Nref_p3n ref_p3 ref_p2 vss vss nmos_lvt l=20n nfin=1
Nref_p4p ref_p4 ref_p3 vdd vdd pmos_lvt l=20n nfin=1
Nref_p4n ref_p4 ref_p3 vss vss nmos_lvt l=20n nfin=1
Nref_p5p ref_p5 ref_p4 vdd vdd pmos_lvt l=20n nfin=1
Nref_p5n ref_p5 ref_p4 vss vss nmos_lvt l=20n nfin=1
Nref_p6p ref_p6 ref_p5 vdd vdd pmos_lvt l=20n nfin=1
Nref_p6n ref_p6 ref_p5 vss vss nmos_lvt l=20n nfin=1
Nclear_gp1 clear ref_p1 clear_g_stack1 vdd pmos_lvt l=20n nfin=2
Nclear_gp2 clear_g_stack1 ref_p6 vdd vdd pmos_lvt l=20n nfin=2
Nclear_gn1 clear ref_p1 vss vss nmos_lvt l=20n nfin=2
Nclear_gn2 clear ref_p6 vss vss nmos_lvt l=20n nfin=2
Nfb_p1p fb_p1 fb_n vdd vdd pmos_lvt l=20n nfin=1
Nfb_p1n fb_p1 fb_n vss vss nmos_lvt l=20n nfin=1
Nfb_p2p fb_p2 fb_p1 vdd vdd pmos_lvt l=20n nfin=1
Nfb_p2n fb_p2 fb_p1 vss vss nmos_lvt l=20n nfin=1

* pulse width detector, 1 fin, three stages at 40 nm and five at 20 nm: the wide threshold lies
* between 65 ps (ff) and 138 ps (ss) of pulse, above the 50 to 75 ps a locked loop gives
Nany_gp1 any up_qb vdd vdd pmos_lvt l=20n nfin=1
Nany_gp2 any dn_qb vdd vdd pmos_lvt l=20n nfin=1
Nany_gn1 any up_qb any_g_stack1 vss nmos_lvt l=20n nfin=1
Nany_gn2 any_g_stack1 dn_qb vss vss nmos_lvt l=20n nfin=1
Nany_i1p any_d1 any vdd vdd pmos_lvt l=40n nfin=1
Nany_i1n any_d1 any vss vss nmos_lvt l=40n nfin=1
Nany_i2p any_d2 any_d1 vdd vdd pmos_lvt l=40n nfin=1
Nany_i2n any_d2 any_d1 vss vss nmos_lvt l=40n nfin=1
Nany_i3p any_d3 any_d2 vdd vdd pmos_lvt l=40n nfin=1
Nany_i3n any_d3 any_d2 vss vss nmos_lvt l=40n nfin=1
Nany_i4p any_d4 any_d3 vdd vdd pmos_lvt l=20n nfin=1
Nany_i4n any_d4 any_d3 vss vss nmos_lvt l=20n nfin=1
Nany_i5p any_d5 any_d4 vdd vdd pmos_lvt l=20n nfin=1
Nany_i5n any_d5 any_d4 vss vss nmos_lvt l=20n nfin=1
Nany_i6p any_d6 any_d5 vdd vdd pmos_lvt l=20n nfin=1
Nany_i6n any_d6 any_d5 vss vss nmos_lvt l=20n nfin=1
Nany_i7p any_d7 any_d6 vdd vdd pmos_lvt l=20n nfin=1
Nany_i7n any_d7 any_d6 vss vss nmos_lvt l=20n nfin=1
Nany_i8p any_d8 any_d7 vdd vdd pmos_lvt l=20n nfin=1
Nany_i8n any_d8 any_d7 vss vss nmos_lvt l=20n nfin=1
Nlong_gp1 long_b any vdd vdd pmos_lvt l=20n nfin=1
Nlong_gp2 long_b any_d8 vdd vdd pmos_lvt l=20n nfin=1
Nlong_gn1 long_b any long_g_stack1 vss nmos_lvt l=20n nfin=1
Nlong_gn2 long_g_stack1 any_d8 vss vss nmos_lvt l=20n nfin=1

* wide latch, set wins over the clear pulse
Nclear_gatep1 clear_b clear vdd vdd pmos_lvt l=20n nfin=1
Nclear_gatep2 clear_b long_b vdd vdd pmos_lvt l=20n nfin=1
Nclear_gaten1 clear_b clear clear_gate_stack1 vss nmos_lvt l=20n nfin=1
Nclear_gaten2 clear_gate_stack1 long_b vss vss nmos_lvt l=20n nfin=1
Nwide_g1p1 wide_q long_b vdd vdd pmos_lvt l=20n nfin=1
Nwide_g1p2 wide_q wide_qb vdd vdd pmos_lvt l=20n nfin=1
Nwide_g1n1 wide_q long_b wide_g1_stack1 vss nmos_lvt l=20n nfin=1
Nwide_g1n2 wide_g1_stack1 wide_qb vss vss nmos_lvt l=20n nfin=1
Nwide_g2p1 wide_qb clear_b vdd vdd pmos_lvt l=20n nfin=1
Nwide_g2p2 wide_qb wide_q vdd vdd pmos_lvt l=20n nfin=1
Nwide_g2n1 wide_qb clear_b wide_g2_stack1 vss nmos_lvt l=20n nfin=1
Nwide_g2n2 wide_g2_stack1 wide_q vss vss nmos_lvt l=20n nfin=1
Nwide_o1p wide_i wide_q vdd vdd pmos_lvt l=20n nfin=1
Nwide_o1n wide_i wide_q vss vss nmos_lvt l=20n nfin=1
Nwide_o2p wide wide_i vdd vdd pmos_lvt l=20n nfin=2
Nwide_o2n wide wide_i vss vss nmos_lvt l=20n nfin=2

* wire load
cw_ref_n ref_n vss {cwire}
cw_fb_n fb_n vss {cwire}
cw_up_ga_stack1 up_ga_stack1 vss {cwire}
cw_up_gb_stack1 up_gb_stack1 vss {cwire}
cw_up_gb_stack2 up_gb_stack2 vss {cwire}
cw_up_gc_stack1 up_gc_stack1 vss {cwire}
cw_up_gc_stack2 up_gc_stack2 vss {cwire}
cw_up_gd_stack1 up_gd_stack1 vss {cwire}
cw_up_gq_stack1 up_gq_stack1 vss {cwire}
cw_up_gqb_stack1 up_gqb_stack1 vss {cwire}
cw_up_gqb_stack2 up_gqb_stack2 vss {cwire}
cw_up_a up_a vss {cwire}
cw_up_b up_b vss {cwire}
cw_up_c up_c vss {cwire}
cw_up_d up_d vss {cwire}
cw_up_q up_q vss {cwire}
cw_up_qb up_qb vss {cwire}
cw_dn_ga_stack1 dn_ga_stack1 vss {cwire}
cw_dn_gb_stack1 dn_gb_stack1 vss {cwire}
cw_dn_gb_stack2 dn_gb_stack2 vss {cwire}
cw_dn_gc_stack1 dn_gc_stack1 vss {cwire}
cw_dn_gc_stack2 dn_gc_stack2 vss {cwire}
cw_dn_gd_stack1 dn_gd_stack1 vss {cwire}
cw_dn_gq_stack1 dn_gq_stack1 vss {cwire}
cw_dn_gqb_stack1 dn_gqb_stack1 vss {cwire}
cw_dn_gqb_stack2 dn_gqb_stack2 vss {cwire}
cw_dn_a dn_a vss {cwire}
cw_dn_b dn_b vss {cwire}
cw_dn_c dn_c vss {cwire}
cw_dn_d dn_d vss {cwire}
cw_dn_q dn_q vss {cwire}
cw_dn_qb dn_qb vss {cwire}
cw_reset_g_stack1 reset_g_stack1 vss {cwire}
cw_reset_b reset_b vss {cwire}
cw_reset_trim reset_trim vss {cwire}
cw_up_i up_i vss {cwire}
cw_up_t up_t vss {cwire}
cw_dn_i dn_i vss {cwire}
cw_dn_t dn_t vss {cwire}
cw_ref_p1 ref_p1 vss {cwire}
cw_ref_p2 ref_p2 vss {cwire}
cw_ref_p3 ref_p3 vss {cwire}
cw_ref_p4 ref_p4 vss {cwire}
cw_ref_p5 ref_p5 vss {cwire}
cw_ref_p6 ref_p6 vss {cwire}
cw_clear_g_stack1 clear_g_stack1 vss {cwire}
cw_clear clear vss {cwire}
cw_fb_p1 fb_p1 vss {cwire}
cw_fb_p2 fb_p2 vss {cwire}
cw_any_g_stack1 any_g_stack1 vss {cwire}
cw_any any vss {cwire}
cw_any_d1 any_d1 vss {cwire}
cw_any_d2 any_d2 vss {cwire}
cw_any_d3 any_d3 vss {cwire}
cw_any_d4 any_d4 vss {cwire}
cw_any_d5 any_d5 vss {cwire}
cw_any_d6 any_d6 vss {cwire}
cw_any_d7 any_d7 vss {cwire}
cw_any_d8 any_d8 vss {cwire}
cw_long_g_stack1 long_g_stack1 vss {cwire}
cw_long_b long_b vss {cwire}
cw_clear_gate_stack1 clear_gate_stack1 vss {cwire}
cw_wide_g1_stack1 wide_g1_stack1 vss {cwire}
cw_wide_g2_stack1 wide_g2_stack1 vss {cwire}
cw_clear_b clear_b vss {cwire}
cw_wide_q wide_q vss {cwire}
cw_wide_qb wide_qb vss {cwire}
cw_wide_i wide_i vss {cwire}
.ends
