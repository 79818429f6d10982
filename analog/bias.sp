.subckt bias en ibias vmid vlo vhi vdd vss
* enable inverter, 1 fin
Nen_inv_p en_b en vdd vdd pmos_lvt l=20n nfin=1
Nen_inv_n en_b en vss vss nmos_lvt l=20n nfin=1

* divider switch, 16 fins: its 0.4 kohm is taken out of the top resistor
* window 0.22 to 0.48 v around mid, wider than 0.25 to 0.45 v for the drift after the band search
Ndivider_on top en_b vdd vdd pmos_lvt l=20n nfin=16
rdivider_hi top vhi {17.2k*rscale}
rdivider_mid_hi vhi mid {10.4k*rscale}
rdivider_mid_lo mid vlo {10.4k*rscale}
rdivider_lo vlo vss {17.6k*rscale}

* current set by one resistor, 13 uA at mid
rset set vss {26.5k*rscale}

* reference and output, 2 x 2 fins at 40 nm: 13 uA each, separate devices
Nref_1 set gate vdd vdd pmos_lvt l=40n nfin=2
Nref_2 set gate vdd vdd pmos_lvt l=40n nfin=2
Nout_1 ibias gate vdd vdd pmos_lvt l=40n nfin=2
Nout_2 ibias gate vdd vdd pmos_lvt l=40n nfin=2

* amplifier, 2 fins at 40 nm: holds set at mid
Npair_set mirror set tail vss nmos_lvt l=40n nfin=2
Npair_mid gate mid tail vss nmos_lvt l=40n nfin=2
Nload_mirror mirror mirror vdd vdd pmos_lvt l=40n nfin=1
Nload_gate gate mirror vdd vdd pmos_lvt l=40n nfin=1
* tail from mid, 2 fins at 40 nm: settles the gate within 20 ns at ss, off with the divider
Ntail tail mid vss vss nmos_lvt l=40n nfin=2
cgate gate vdd {0.25p*cscale} $ dominant pole, far below the set node's
* holds the mirror off when disabled, 1 fin
Ngate_off gate en vdd vdd pmos_lvt l=20n nfin=1

* preset buffer
* The preset hangs the discharged filter on vmid. A follower drives it, so the divider node that sets the
* current never sees that load. Off with the divider, like the amplifier.
Nbuf_tail buf_tail mid vss vss nmos_lvt l=40n nfin=16 $ 16 fins: 28 to 60 ua over the corners, slews 10.5 pf by 0.35 v in about 100 ns
Nbuf_in buf_mirror mid buf_tail vss nmos_lvt l=40n nfin=16 $ 16 fins: weak inversion, which leaves the tail node near 60 mv
Nbuf_out vmid vmid buf_tail vss nmos_lvt l=40n nfin=16 $ 16 fins: matches the input
Nbuf_load_mirror buf_mirror buf_mirror vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: drain near 0.35 v, as the output
Nbuf_load_out vmid buf_mirror vdd vdd pmos_lvt l=40n nfin=8 $ 8 fins: matches the mirror
cbuf vmid vss {0.25p*cscale} $ dominant pole while the preset switch is open

* start-up
* set has a state with no current in which the amplifier slews the gate with its small tail for
* over 100 ns. kick rises while set is below about 0.27 v and pulls the gate down until the current flows.
Nkick_sense kick set vss vss nmos_lvt l=20n nfin=2 $ 2 fins: trips near 0.27 v, 80 mv under mid
Nkick_load_1 kick set kick_stack vdd pmos_lvt l=40n nfin=1 $ stacked weak load: 1.2 ua once started
Nkick_load_2 kick_stack set vdd vdd pmos_lvt l=40n nfin=1 $ stacked weak load: 1.2 ua once started
Nkick gate kick kick_en vss nmos_lvt l=20n nfin=2 $ 2 fins: gate down by 0.3 v in a few ns
Nkick_en kick_en en vss vss nmos_lvt l=20n nfin=2 $ off when disabled, against ngate_off

* wire load
cw_en_b en_b vss {cwire}
cw_top top vss {cwire}
cw_set set vss {cwire}
cw_gate gate vss {cwire}
cw_mid mid vss {cwire}
cw_mirror mirror vss {cwire}
cw_tail tail vss {cwire}
cw_kick kick vss {cwire}
cw_kick_stack kick_stack vss {cwire}
cw_kick_en kick_en vss {cwire}
cw_buf_tail buf_tail vss {cwire}
cw_buf_mirror buf_mirror vss {cwire}
.ends
