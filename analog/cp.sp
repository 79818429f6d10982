.subckt cp up upb dn dnb en hold ibias out held vdd vss
* enable and hold inverters, 1 fin: static logic
* en only steers the currents, so bias, replica amplifier and keeper stay live while it is low
Nen_inv_p en_b en vdd vdd pmos_lvt l=20n nfin=1
Nen_inv_n en_b en vss vss nmos_lvt l=20n nfin=1
Nhold_inv_p hold_b hold vdd vdd pmos_lvt l=20n nfin=1
Nhold_inv_n hold_b hold vss vss nmos_lvt l=20n nfin=1

* bias diode, 2 x 2 fins at 40 nm: 13 uA in, 1:4 to the sink
Nbias_1 ibias ibias vss vss nmos_lvt l=40n nfin=2
Nbias_2 ibias ibias vss vss nmos_lvt l=40n nfin=2

* sink, 8 x 2 fins at 40 nm: 50 uA, separate devices for matching
Nsink_1 sink ibias vss vss nmos_lvt l=40n nfin=2
Nsink_2 sink ibias vss vss nmos_lvt l=40n nfin=2
Nsink_3 sink ibias vss vss nmos_lvt l=40n nfin=2
Nsink_4 sink ibias vss vss nmos_lvt l=40n nfin=2
Nsink_5 sink ibias vss vss nmos_lvt l=40n nfin=2
Nsink_6 sink ibias vss vss nmos_lvt l=40n nfin=2
Nsink_7 sink ibias vss vss nmos_lvt l=40n nfin=2
Nsink_8 sink ibias vss vss nmos_lvt l=40n nfin=2

* source, 8 x 4 fins at 40 nm: 40 uA at ss with out at 0.45 V and the amplifier output above 0.3 V
Nsource_1 source vbp vdd vdd pmos_lvt l=40n nfin=4
Nsource_2 source vbp vdd vdd pmos_lvt l=40n nfin=4
Nsource_3 source vbp vdd vdd pmos_lvt l=40n nfin=4
Nsource_4 source vbp vdd vdd pmos_lvt l=40n nfin=4
Nsource_5 source vbp vdd vdd pmos_lvt l=40n nfin=4
Nsource_6 source vbp vdd vdd pmos_lvt l=40n nfin=4
Nsource_7 source vbp vdd vdd pmos_lvt l=40n nfin=4
Nsource_8 source vbp vdd vdd pmos_lvt l=40n nfin=4

* steering gates, 2 fins: hold sends both currents to out, en low sends both to the dummy
Nup_on_p1 up_on up vdd_stack_up vdd pmos_lvt l=20n nfin=2
Nup_on_p2 vdd_stack_up hold vdd vdd pmos_lvt l=20n nfin=2
Nup_on_p3 up_on en vdd_stack_up vdd pmos_lvt l=20n nfin=2
Nup_on_n1 up_on up up_on_stack vss nmos_lvt l=20n nfin=2
Nup_on_n2 up_on hold vss vss nmos_lvt l=20n nfin=2
Nup_on_n3 up_on_stack en vss vss nmos_lvt l=20n nfin=2
Nup_off_p1 up_off upb up_off_pstack vdd pmos_lvt l=20n nfin=2
Nup_off_p2 up_off hold_b vdd vdd pmos_lvt l=20n nfin=2
Nup_off_p3 up_off_pstack en_b vdd vdd pmos_lvt l=20n nfin=2
Nup_off_n1 up_off upb up_off_stack vss nmos_lvt l=20n nfin=2
Nup_off_n2 up_off_stack hold_b vss vss nmos_lvt l=20n nfin=2
Nup_off_n3 up_off en_b up_off_stack vss nmos_lvt l=20n nfin=2
Ndn_on_p1 dn_on dnb dn_on_pstack vdd pmos_lvt l=20n nfin=2
Ndn_on_p2 dn_on hold_b vdd vdd pmos_lvt l=20n nfin=2
Ndn_on_p3 dn_on_pstack en_b vdd vdd pmos_lvt l=20n nfin=2
Ndn_on_n1 dn_on dnb dn_on_stack vss nmos_lvt l=20n nfin=2
Ndn_on_n2 dn_on_stack hold_b vss vss nmos_lvt l=20n nfin=2
Ndn_on_n3 dn_on en_b dn_on_stack vss nmos_lvt l=20n nfin=2
Ndn_off_p1 dn_off dn vdd_stack_dn vdd pmos_lvt l=20n nfin=2
Ndn_off_p2 vdd_stack_dn hold vdd vdd pmos_lvt l=20n nfin=2
Ndn_off_p3 dn_off en vdd_stack_dn vdd pmos_lvt l=20n nfin=2
Ndn_off_n1 dn_off dn dn_off_stack vss nmos_lvt l=20n nfin=2
Ndn_off_n2 dn_off hold vss vss nmos_lvt l=20n nfin=2
Ndn_off_n3 dn_off_stack en vss vss nmos_lvt l=20n nfin=2

* steering switches, 24 and 8 fins: about 50 mV drop at 50 uA with 0.45 V of drive
Nswitch_up_out out up_on source vdd pmos_lvt l=20n nfin=24
Nswitch_up_dummy dummy up_off source vdd pmos_lvt l=20n nfin=24
Nswitch_dn_out out dn_on sink vss nmos_lvt l=20n nfin=8
Nswitch_dn_dummy dummy dn_off sink vss nmos_lvt l=20n nfin=8

* dummy capacitance, 8 pf: a 500 ps pulse moves the dummy 3 mv. the replica amplifier follows that
* droop with the source current within the pulse, which sets the up and dn mismatch at ff
cdummy dummy vss {8p*cscale}

* amplifier tail select, 1 fin
Ntail_a_pass tail_a_gate hold_b ibias vss nmos_lvt l=20n nfin=1
Ntail_a_off tail_a_gate hold vss vss nmos_lvt l=20n nfin=1
Ntail_b_pass tail_b_gate hold ibias vss nmos_lvt l=20n nfin=1
Ntail_b_off tail_b_gate hold_b vss vss nmos_lvt l=20n nfin=1

* amplifier tails at 40 nm: two stacked fins for about 1.5 uA in use, so a single pulse barely moves the source
Ntail_a tail_a tail_a_gate tail_a_stack vss nmos_lvt l=40n nfin=1
Ntail_a_stack tail_a_stack tail_a_gate vss vss nmos_lvt l=40n nfin=1
* four fins for 13 uA in standby, to slew the keeper
Ntail_b tail_b tail_b_gate vss vss nmos_lvt l=40n nfin=4

* normal pair, 2 fins at 40 nm: dummy follows out
Npair_a_dummy pair_a_mirror dummy tail_a vss nmos_lvt l=40n nfin=2
Npair_a_out pair_a_vbp out tail_a vss nmos_lvt l=40n nfin=2
* keeper pair, 4 fins at 40 nm: carries the standby tail at a 0.25 V input
Npair_b_out pair_b_mirror out tail_b vss nmos_lvt l=40n nfin=4
Npair_b_held pair_b_vbp held tail_b vss nmos_lvt l=40n nfin=4

* The idle pair must be cut from the load by its drains. With its tail off and its gates
* above the load, it conducts from vbp through its tail node into the mirror and the keeper loses its gain.
Npair_a_mirror_on pair_a_mirror hold_b mirror vss nmos_lvt l=20n nfin=2
Npair_a_vbp_on pair_a_vbp hold_b vbp vss nmos_lvt l=20n nfin=2
* 4 fins: 30 mV at the 13 uA standby tail
Npair_b_mirror_on pair_b_mirror hold mirror vss nmos_lvt l=20n nfin=4
Npair_b_vbp_on pair_b_vbp hold vbp vss nmos_lvt l=20n nfin=4

* amplifier load, 4 fins at 40 nm: keeps the keeper pair out of triode at 13 uA
Nload_mirror mirror mirror vdd vdd pmos_lvt l=40n nfin=4
Nload_out vbp mirror vdd vdd pmos_lvt l=40n nfin=4

* compensation: zero at 8 mhz, below the 16 mhz crossing in use
rzero vbp zero {20k*rscale}
czero zero vdd {1p*cscale}

* wire load
cw_en_b en_b vss {cwire}
cw_hold_b hold_b vss {cwire}
cw_sink sink vss {cwire}
cw_source source vss {cwire}
cw_vdd_stack_up vdd_stack_up vss {cwire}
cw_vdd_stack_dn vdd_stack_dn vss {cwire}
cw_up_on up_on vss {cwire}
cw_up_off up_off vss {cwire}
cw_dn_on dn_on vss {cwire}
cw_dn_off dn_off vss {cwire}
cw_up_off_stack up_off_stack vss {cwire}
cw_dn_on_stack dn_on_stack vss {cwire}
cw_up_on_stack up_on_stack vss {cwire}
cw_dn_off_stack dn_off_stack vss {cwire}
cw_up_off_pstack up_off_pstack vss {cwire}
cw_dn_on_pstack dn_on_pstack vss {cwire}
cw_dummy dummy vss {cwire}
cw_tail_a_gate tail_a_gate vss {cwire}
cw_tail_b_gate tail_b_gate vss {cwire}
cw_tail_a tail_a vss {cwire}
cw_tail_b tail_b vss {cwire}
cw_tail_a_stack tail_a_stack vss {cwire}
cw_pair_a_mirror pair_a_mirror vss {cwire}
cw_pair_a_vbp pair_a_vbp vss {cwire}
cw_pair_b_mirror pair_b_mirror vss {cwire}
cw_pair_b_vbp pair_b_vbp vss {cwire}
cw_mirror mirror vss {cwire}
cw_vbp vbp vss {cwire}
cw_zero zero vss {cwire}
.ends
