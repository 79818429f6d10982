.subckt ring ctrl band0 band1 band2 band3 en p0 p1 p2 p3 p4 p5 p6 p7 tap vdd vss

* tail
* the lift pmos injects a current that falls as ctrl rises and carries the gain at the low end of the window
* nctrl reaches the tail through two mirrors. On the tail node itself (0.11 to 0.16 V) it would enter
* triode above about 0.37 V, and the gain would fall by a third toward the top of the window.
Ntail tail en_on vss vss nmos_lvt l=50n nfin=3 $ 3 fins at 50 nm: about 2.4 kOhm, with the process and not the passives
Nlift lift ctrl vdd vdd pmos_lvt l=80n nfin=5 $ 5 fins at 80 nm: gain below the window middle
Nctrl mirror ctrl ctrl_foot vss nmos_lvt l=150n nfin=2 $ 2 fins at 150 nm: gain rising to the top of the window
Nctrl_on ctrl_foot en_on vss vss nmos_lvt l=20n nfin=4 $ 4 fins: no control current in standby
Nmirror_diode mirror mirror vdd vdd pmos_lvt l=50n nfin=4 $ 4 fins: holds nctrl in saturation
Nmirror sink_gate mirror vdd vdd pmos_lvt l=50n nfin=4 $ 4 fins: copies nctrl 1:1
Nsink_diode sink_gate sink_gate vss vss nmos_lvt l=50n nfin=4 $ 4 fins: sets the sink overdrive
Nsink tail sink_gate vss vss nmos_lvt l=50n nfin=15 $ 15 fins: 3.75 times nctrl at a small overdrive

* header bias
* the headers mirror pbias, so the rising edges run on a current that rises with temperature while the
* tail sets the falling edges and the gain. ntemp's gate sits below its zero-temperature point (about
* 0.45 V), so its current grows as the stages lose drive and holds the window middle within about
* 500 ppm/C at tt, ss and ff.
Nbias pbias pbias vdd vdd pmos_lvt l=40n nfin=32 $ 32 fins: each header 3.4 times its current
Npull pbias en_on vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: headers off in standby
Nref_p vref vref vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: vref near 0.37 V
Nref_n vref vref bias_foot vss nmos_lvt l=50n nfin=2 $ 2 fins: vref near 0.37 V
Ntemp pbias vref bias_foot vss nmos_lvt l=20n nfin=6 $ 6 fins at 20 nm: current rising with temperature
* floor, six in series as one long device: current falling with temperature, which keeps the stages
* fed at ss and -40 C where ntemp's current falls away
Nfloor0 pbias en_on floor1 vss nmos_lvt l=150n nfin=1
Nfloor1 floor1 en_on floor2 vss nmos_lvt l=150n nfin=1
Nfloor2 floor2 en_on floor3 vss nmos_lvt l=150n nfin=1
Nfloor3 floor3 en_on floor4 vss nmos_lvt l=150n nfin=1
Nfloor4 floor4 en_on floor5 vss nmos_lvt l=150n nfin=1
Nfloor5 floor5 en_on bias_foot vss nmos_lvt l=150n nfin=1
Nbias_on bias_foot en_on vss vss nmos_lvt l=20n nfin=8 $ 8 fins: no bias current in standby

* start-up kick
* kick rests at 0 V in standby and joins pbias when en rises, so pbias drops from vdd to near its
* operating point at once. Without it the ring started 0.26 ns after en at ss and -40 C.
Nshare pbias en_on kick vss nmos_lvt l=20n nfin=8 $ 8 fins: joins kick to pbias
Nkick_off kick en_b vss vss nmos_lvt l=20n nfin=4 $ 4 fins: empties kick in standby
* kick capacitor, 72 fins in four: pbias near 0.36 V right after en at ss and -40 C
Nkick0 vdd kick vdd vdd pmos_lvt l=80n nfin=18
Nkick1 vdd kick vdd vdd pmos_lvt l=80n nfin=18
Nkick2 vdd kick vdd vdd pmos_lvt l=80n nfin=18
Nkick3 vdd kick vdd vdd pmos_lvt l=80n nfin=18

* enable
Nen_n en_b en vss vss nmos_lvt l=20n nfin=8 $ 8 fins: the holds and the en_on inverter
Nen_p en_b en vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: the holds and the en_on inverter
Non_n en_on en_b vss vss nmos_lvt l=20n nfin=12 $ 12 fins: gates of the four feet and the bias
Non_p en_on en_b vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: gates of the four feet and the bias

* standby gating
* stages k and k+4 share a header and a foot, so that every stage sees the same series devices. With en
* low the pair's own stage devices pull its header and foot to the level of the held phases, and no path
* joins a high node to a low one. The latches stay on the rails, because a latch pmos on a header
* would join the held-high phase to the held-low one through stage 1's pmos.
Nhead1 head1 pbias vdd vdd pmos_lvt l=40n nfin=108 $ 108 fins: above 4.2 GHz at ss with doubled wires, under 3.0 GHz at ff
Nhead2 head2 pbias vdd vdd pmos_lvt l=40n nfin=108 $ 108 fins: above 4.2 GHz at ss with doubled wires, under 3.0 GHz at ff
Nhead3 head3 pbias vdd vdd pmos_lvt l=40n nfin=108 $ 108 fins: above 4.2 GHz at ss with doubled wires, under 3.0 GHz at ff
Nhead4 head4 pbias vdd vdd pmos_lvt l=40n nfin=108 $ 108 fins: above 4.2 GHz at ss with doubled wires, under 3.0 GHz at ff
Nfoot1 foot1 en_on tail vss nmos_lvt l=20n nfin=80 $ 80 fins: wider feet load the tail and slow the lowest band
Nfoot2 foot2 en_on tail vss nmos_lvt l=20n nfin=80 $ 80 fins: wider feet load the tail and slow the lowest band
Nfoot3 foot3 en_on tail vss nmos_lvt l=20n nfin=80 $ 80 fins: wider feet load the tail and slow the lowest band
Nfoot4 foot4 en_on tail vss nmos_lvt l=20n nfin=80 $ 80 fins: wider feet load the tail and slow the lowest band
Nlift_on tail en_on lift vss nmos_lvt l=20n nfin=4 $ 4 fins: drops little of the lift current

* band lines
* a high band bit drives the channels of its varactors to the far rail, which turns them off
Nbank_n0 pbank0 band0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbank_p0 pbank0 band0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbuf_n0 nbank0 pbank0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbuf_p0 nbank0 pbank0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbank_n1 pbank1 band1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbank_p1 pbank1 band1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbuf_n1 nbank1 pbank1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbuf_p1 nbank1 pbank1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbank_n2 pbank2 band2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbank_p2 pbank2 band2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbuf_n2 nbank2 pbank2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbuf_p2 nbank2 pbank2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbank_n3 pbank3 band3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbank_p3 pbank3 band3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbuf_n3 nbank3 pbank3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases
Nbuf_p3 nbank3 pbank3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: varactor channels on eight phases

* stage 1
Nstage0_n0 p0 p3 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_n1 p0 p3 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_n2 p0 p3 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_n3 p0 p3 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_n4 p0 p3 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_n5 p0 p3 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_n6 p0 p3 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_n7 p0 p3 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_n8 p0 p3 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_n9 p0 p3 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_p0 p0 p3 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_p1 p0 p3 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_p2 p0 p3 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_p3 p0 p3 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_p4 p0 p3 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_p5 p0 p3 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_p6 p0 p3 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_p7 p0 p3 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_p8 p0 p3 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage0_p9 p0 p3 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_n0 p4 p7 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_n1 p4 p7 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_n2 p4 p7 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_n3 p4 p7 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_n4 p4 p7 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_n5 p4 p7 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_n6 p4 p7 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_n7 p4 p7 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_n8 p4 p7 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_n9 p4 p7 foot1 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_p0 p4 p7 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_p1 p4 p7 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_p2 p4 p7 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_p3 p4 p7 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_p4 p4 p7 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_p5 p4 p7 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_p6 p4 p7 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_p7 p4 p7 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_p8 p4 p7 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage4_p9 p4 p7 head1 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nlatch0_n0 p0 p4 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch0_n1 p0 p4 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch0_n2 p0 p4 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch0_n3 p0 p4 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch0_p0 p0 p4 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch0_p1 p0 p4 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch0_p2 p0 p4 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch0_p3 p0 p4 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch4_n0 p4 p0 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch4_n1 p4 p0 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch4_n2 p4 p0 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch4_n3 p4 p0 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch4_p0 p4 p0 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch4_p1 p4 p0 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch4_p2 p4 p0 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4
Nlatch4_p3 p4 p0 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p0 opposite p4

* stage 2
Nstage5_n0 p5 p0 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_n1 p5 p0 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_n2 p5 p0 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_n3 p5 p0 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_n4 p5 p0 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_n5 p5 p0 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_n6 p5 p0 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_n7 p5 p0 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_n8 p5 p0 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_n9 p5 p0 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_p0 p5 p0 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_p1 p5 p0 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_p2 p5 p0 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_p3 p5 p0 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_p4 p5 p0 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_p5 p5 p0 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_p6 p5 p0 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_p7 p5 p0 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_p8 p5 p0 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage5_p9 p5 p0 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_n0 p1 p4 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_n1 p1 p4 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_n2 p1 p4 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_n3 p1 p4 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_n4 p1 p4 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_n5 p1 p4 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_n6 p1 p4 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_n7 p1 p4 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_n8 p1 p4 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_n9 p1 p4 foot2 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_p0 p1 p4 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_p1 p1 p4 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_p2 p1 p4 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_p3 p1 p4 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_p4 p1 p4 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_p5 p1 p4 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_p6 p1 p4 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_p7 p1 p4 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_p8 p1 p4 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage1_p9 p1 p4 head2 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nlatch5_n0 p5 p1 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch5_n1 p5 p1 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch5_n2 p5 p1 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch5_n3 p5 p1 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch5_p0 p5 p1 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch5_p1 p5 p1 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch5_p2 p5 p1 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch5_p3 p5 p1 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch1_n0 p1 p5 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch1_n1 p1 p5 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch1_n2 p1 p5 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch1_n3 p1 p5 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch1_p0 p1 p5 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch1_p1 p1 p5 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch1_p2 p1 p5 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1
Nlatch1_p3 p1 p5 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p5 opposite p1

* stage 3
Nstage2_n0 p2 p5 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_n1 p2 p5 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_n2 p2 p5 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_n3 p2 p5 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_n4 p2 p5 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_n5 p2 p5 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_n6 p2 p5 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_n7 p2 p5 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_n8 p2 p5 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_n9 p2 p5 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_p0 p2 p5 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_p1 p2 p5 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_p2 p2 p5 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_p3 p2 p5 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_p4 p2 p5 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_p5 p2 p5 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_p6 p2 p5 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_p7 p2 p5 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_p8 p2 p5 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage2_p9 p2 p5 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_n0 p6 p1 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_n1 p6 p1 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_n2 p6 p1 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_n3 p6 p1 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_n4 p6 p1 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_n5 p6 p1 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_n6 p6 p1 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_n7 p6 p1 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_n8 p6 p1 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_n9 p6 p1 foot3 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_p0 p6 p1 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_p1 p6 p1 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_p2 p6 p1 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_p3 p6 p1 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_p4 p6 p1 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_p5 p6 p1 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_p6 p6 p1 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_p7 p6 p1 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_p8 p6 p1 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage6_p9 p6 p1 head3 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nlatch2_n0 p2 p6 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch2_n1 p2 p6 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch2_n2 p2 p6 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch2_n3 p2 p6 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch2_p0 p2 p6 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch2_p1 p2 p6 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch2_p2 p2 p6 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch2_p3 p2 p6 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch6_n0 p6 p2 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch6_n1 p6 p2 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch6_n2 p6 p2 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch6_n3 p6 p2 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch6_p0 p6 p2 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch6_p1 p6 p2 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch6_p2 p6 p2 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6
Nlatch6_p3 p6 p2 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p2 opposite p6

* stage 4
Nstage7_n0 p7 p2 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_n1 p7 p2 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_n2 p7 p2 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_n3 p7 p2 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_n4 p7 p2 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_n5 p7 p2 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_n6 p7 p2 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_n7 p7 p2 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_n8 p7 p2 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_n9 p7 p2 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_p0 p7 p2 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_p1 p7 p2 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_p2 p7 p2 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_p3 p7 p2 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_p4 p7 p2 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_p5 p7 p2 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_p6 p7 p2 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_p7 p7 p2 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_p8 p7 p2 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage7_p9 p7 p2 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_n0 p3 p6 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_n1 p3 p6 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_n2 p3 p6 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_n3 p3 p6 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_n4 p3 p6 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_n5 p3 p6 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_n6 p3 p6 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_n7 p3 p6 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_n8 p3 p6 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_n9 p3 p6 foot4 vss nmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_p0 p3 p6 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_p1 p3 p6 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_p2 p3 p6 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_p3 p3 p6 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_p4 p3 p6 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_p5 p3 p6 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_p6 p3 p6 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_p7 p3 p6 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_p8 p3 p6 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nstage3_p9 p3 p6 head4 vdd pmos_lvt l=40n nfin=1 $ 1 of 10 fins: phase spacing under mismatch
Nlatch7_n0 p7 p3 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch7_n1 p7 p3 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch7_n2 p7 p3 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch7_n3 p7 p3 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch7_p0 p7 p3 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch7_p1 p7 p3 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch7_p2 p7 p3 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch7_p3 p7 p3 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch3_n0 p3 p7 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch3_n1 p3 p7 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch3_n2 p3 p7 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch3_n3 p3 p7 vss vss nmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch3_p0 p3 p7 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch3_p1 p3 p7 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch3_p2 p3 p7 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3
Nlatch3_p3 p3 p7 vdd vdd pmos_lvt l=40n nfin=1 $ 1 of 4 fins: holds p7 opposite p3

* hold on en low, with matching dummies on the other phases
* the holds agree with the latches, so they only have to flip a latch when en falls
Nhold0_n p0 en_b vss vss nmos_lvt l=20n nfin=4 $ 4 fins: beats a 4-fin latch pmos
Nhold0_p p0 vdd vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: same load as p4
Nhold1_n p1 en_b vss vss nmos_lvt l=20n nfin=4 $ 4 fins: beats a 4-fin latch pmos
Nhold1_p p1 vdd vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: same load as p5
Nhold2_n p2 en_b vss vss nmos_lvt l=20n nfin=4 $ 4 fins: beats a 4-fin latch pmos
Nhold2_p p2 vdd vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: same load as p6
Nhold3_n p3 en_b vss vss nmos_lvt l=20n nfin=4 $ 4 fins: beats a 4-fin latch pmos
Nhold3_p p3 vdd vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: same load as p7
Nhold4_n p4 vss vss vss nmos_lvt l=20n nfin=4 $ 4 fins: same load as p0
Nhold4_p p4 en_on vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: beats a 4-fin latch nmos
Nhold5_n p5 vss vss vss nmos_lvt l=20n nfin=4 $ 4 fins: same load as p1
Nhold5_p p5 en_on vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: beats a 4-fin latch nmos
Nhold6_n p6 vss vss vss nmos_lvt l=20n nfin=4 $ 4 fins: same load as p2
Nhold6_p p6 en_on vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: beats a 4-fin latch nmos
Nhold7_n p7 vss vss vss nmos_lvt l=20n nfin=4 $ 4 fins: same load as p3
Nhold7_p p7 en_on vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: beats a 4-fin latch nmos

* band varactors
Nvar0_n0 nbank0 p0 nbank0 vss nmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar0_p0 pbank0 p0 pbank0 vdd pmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar0_n1 nbank1 p0 nbank1 vss nmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar0_p1 pbank1 p0 pbank1 vdd pmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar0_n2 nbank2 p0 nbank2 vss nmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar0_p2 pbank2 p0 pbank2 vdd pmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar0_n3 nbank3 p0 nbank3 vss nmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar0_p3 pbank3 p0 pbank3 vdd pmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar1_n0 nbank0 p1 nbank0 vss nmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar1_p0 pbank0 p1 pbank0 vdd pmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar1_n1 nbank1 p1 nbank1 vss nmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar1_p1 pbank1 p1 pbank1 vdd pmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar1_n2 nbank2 p1 nbank2 vss nmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar1_p2 pbank2 p1 pbank2 vdd pmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar1_n3 nbank3 p1 nbank3 vss nmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar1_p3 pbank3 p1 pbank3 vdd pmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar2_n0 nbank0 p2 nbank0 vss nmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar2_p0 pbank0 p2 pbank0 vdd pmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar2_n1 nbank1 p2 nbank1 vss nmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar2_p1 pbank1 p2 pbank1 vdd pmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar2_n2 nbank2 p2 nbank2 vss nmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar2_p2 pbank2 p2 pbank2 vdd pmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar2_n3 nbank3 p2 nbank3 vss nmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar2_p3 pbank3 p2 pbank3 vdd pmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar3_n0 nbank0 p3 nbank0 vss nmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar3_p0 pbank0 p3 pbank0 vdd pmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar3_n1 nbank1 p3 nbank1 vss nmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar3_p1 pbank1 p3 pbank1 vdd pmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar3_n2 nbank2 p3 nbank2 vss nmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar3_p2 pbank2 p3 pbank2 vdd pmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar3_n3 nbank3 p3 nbank3 vss nmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar3_p3 pbank3 p3 pbank3 vdd pmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar4_n0 nbank0 p4 nbank0 vss nmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar4_p0 pbank0 p4 pbank0 vdd pmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar4_n1 nbank1 p4 nbank1 vss nmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar4_p1 pbank1 p4 pbank1 vdd pmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar4_n2 nbank2 p4 nbank2 vss nmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar4_p2 pbank2 p4 pbank2 vdd pmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar4_n3 nbank3 p4 nbank3 vss nmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar4_p3 pbank3 p4 pbank3 vdd pmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar5_n0 nbank0 p5 nbank0 vss nmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar5_p0 pbank0 p5 pbank0 vdd pmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar5_n1 nbank1 p5 nbank1 vss nmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar5_p1 pbank1 p5 pbank1 vdd pmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar5_n2 nbank2 p5 nbank2 vss nmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar5_p2 pbank2 p5 pbank2 vdd pmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar5_n3 nbank3 p5 nbank3 vss nmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar5_p3 pbank3 p5 pbank3 vdd pmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar6_n0 nbank0 p6 nbank0 vss nmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar6_p0 pbank0 p6 pbank0 vdd pmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar6_n1 nbank1 p6 nbank1 vss nmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar6_p1 pbank1 p6 pbank1 vdd pmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar6_n2 nbank2 p6 nbank2 vss nmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar6_p2 pbank2 p6 pbank2 vdd pmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar6_n3 nbank3 p6 nbank3 vss nmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar6_p3 pbank3 p6 pbank3 vdd pmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar7_n0 nbank0 p7 nbank0 vss nmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar7_p0 pbank0 p7 pbank0 vdd pmos_lvt l=69n nfin=2 $ 2 fins: band bit 0
Nvar7_n1 nbank1 p7 nbank1 vss nmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar7_p1 pbank1 p7 pbank1 vdd pmos_lvt l=69n nfin=4 $ 4 fins: band bit 1
Nvar7_n2 nbank2 p7 nbank2 vss nmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar7_p2 pbank2 p7 pbank2 vdd pmos_lvt l=69n nfin=8 $ 8 fins: band bit 2
Nvar7_n3 nbank3 p7 nbank3 vss nmos_lvt l=69n nfin=16 $ 16 fins: band bit 3
Nvar7_p3 pbank3 p7 pbank3 vdd pmos_lvt l=69n nfin=16 $ 16 fins: band bit 3

* fixed varactors
Nfix0_n vss p0 vss vss nmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix0_p vdd p0 vdd vdd pmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix1_n vss p1 vss vss nmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix1_p vdd p1 vdd vdd pmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix2_n vss p2 vss vss nmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix2_p vdd p2 vdd vdd pmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix3_n vss p3 vss vss nmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix3_p vdd p3 vdd vdd pmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix4_n vss p4 vss vss nmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix4_p vdd p4 vdd vdd pmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix5_n vss p5 vss vss nmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix5_p vdd p5 vdd vdd pmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix6_n vss p6 vss vss nmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix6_p vdd p6 vdd vdd pmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix7_n vss p7 vss vss nmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band
Nfix7_p vdd p7 vdd vdd pmos_lvt l=80n nfin=1 $ 1 fin: sets the fastest band

* tap buffers, only p0's leaves the block
Ntap0_n0 tap p0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap0_n1 tap p0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap0_p0 tap p0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap0_p1 tap p0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap1_n0 tap1 p1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap1_n1 tap1 p1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap1_p0 tap1 p1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap1_p1 tap1 p1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap2_n0 tap2 p2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap2_n1 tap2 p2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap2_p0 tap2 p2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap2_p1 tap2 p2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap3_n0 tap3 p3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap3_n1 tap3 p3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap3_p0 tap3 p3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap3_p1 tap3 p3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap4_n0 tap4 p4 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap4_n1 tap4 p4 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap4_p0 tap4 p4 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap4_p1 tap4 p4 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap5_n0 tap5 p5 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap5_n1 tap5 p5 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap5_p0 tap5 p5 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap5_p1 tap5 p5 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap6_n0 tap6 p6 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap6_n1 tap6 p6 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap6_p0 tap6 p6 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap6_p1 tap6 p6 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap7_n0 tap7 p7 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap7_n1 tap7 p7 vss vss nmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap7_p0 tap7 p7 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider
Ntap7_p1 tap7 p7 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of 2: drives 1 fF of divider

* divider clock load copied on the unused taps
Ndummy1_n vss tap1 vss vss nmos_lvt l=40n nfin=2 $ 2 fins: two nmos clock gates of div2
Ndummy1_p vdd tap1 vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: two pmos clock gates of div2
Ndummy2_n vss tap2 vss vss nmos_lvt l=40n nfin=2 $ 2 fins: two nmos clock gates of div2
Ndummy2_p vdd tap2 vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: two pmos clock gates of div2
Ndummy3_n vss tap3 vss vss nmos_lvt l=40n nfin=2 $ 2 fins: two nmos clock gates of div2
Ndummy3_p vdd tap3 vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: two pmos clock gates of div2
Ndummy4_n vss tap4 vss vss nmos_lvt l=40n nfin=2 $ 2 fins: two nmos clock gates of div2
Ndummy4_p vdd tap4 vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: two pmos clock gates of div2
Ndummy5_n vss tap5 vss vss nmos_lvt l=40n nfin=2 $ 2 fins: two nmos clock gates of div2
Ndummy5_p vdd tap5 vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: two pmos clock gates of div2
Ndummy6_n vss tap6 vss vss nmos_lvt l=40n nfin=2 $ 2 fins: two nmos clock gates of div2
Ndummy6_p vdd tap6 vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: two pmos clock gates of div2
Ndummy7_n vss tap7 vss vss nmos_lvt l=40n nfin=2 $ 2 fins: two nmos clock gates of div2
Ndummy7_p vdd tap7 vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: two pmos clock gates of div2

cw_tail tail vss {cwire}
cw_en_b en_b vss {cwire}
cw_en_on en_on vss {cwire}
cw_pbias pbias vss {cwire}
cw_vref vref vss {cwire}
cw_bias_foot bias_foot vss {cwire}
cw_kick kick vss {cwire}
cw_floor1 floor1 vss {cwire}
cw_floor2 floor2 vss {cwire}
cw_floor3 floor3 vss {cwire}
cw_floor4 floor4 vss {cwire}
cw_floor5 floor5 vss {cwire}
cw_lift lift vss {cwire}
cw_mirror mirror vss {cwire}
cw_ctrl_foot ctrl_foot vss {cwire}
cw_sink_gate sink_gate vss {cwire}
cw_head1 head1 vss {cwire}
cw_head2 head2 vss {cwire}
cw_head3 head3 vss {cwire}
cw_head4 head4 vss {cwire}
cw_foot1 foot1 vss {cwire}
cw_foot2 foot2 vss {cwire}
cw_foot3 foot3 vss {cwire}
cw_foot4 foot4 vss {cwire}
cw_pbank0 pbank0 vss {cwire}
cw_pbank1 pbank1 vss {cwire}
cw_pbank2 pbank2 vss {cwire}
cw_pbank3 pbank3 vss {cwire}
cw_nbank0 nbank0 vss {cwire}
cw_nbank1 nbank1 vss {cwire}
cw_nbank2 nbank2 vss {cwire}
cw_nbank3 nbank3 vss {cwire}
cw_p0 p0 vss {cwire}
cw_p1 p1 vss {cwire}
cw_p2 p2 vss {cwire}
cw_p3 p3 vss {cwire}
cw_p4 p4 vss {cwire}
cw_p5 p5 vss {cwire}
cw_p6 p6 vss {cwire}
cw_p7 p7 vss {cwire}
cw_tap1 tap1 vss {cwire}
cw_tap2 tap2 vss {cwire}
cw_tap3 tap3 vss {cwire}
cw_tap4 tap4 vss {cwire}
cw_tap5 tap5 vss {cwire}
cw_tap6 tap6 vss {cwire}
cw_tap7 tap7 vss {cwire}
.ends
