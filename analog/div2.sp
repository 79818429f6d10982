.subckt div2 clk en q qb vdd vss

* input latch
Nplu latch_up qbar vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nplc latch clk latch_up vdd pmos_lvt l=40n nfin=1 $ 1 fin: clock load under 1 ff
Nnld latch qbar latch_down vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnle latch_down en vss vss nmos_lvt l=40n nfin=1 $ 1 fin: cuts pull-down when stopped
Nple latch en vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: sets latch when stopped

* precharge stage
Nppc precharge clk vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: clock load under 1 ff
Nnpd precharge latch precharge_down vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnpc precharge_down clk vss vss nmos_lvt l=40n nfin=1 $ 1 fin: clock load under 1 ff

* output stage
Npou qbar precharge vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnoc qbar clk qbar_down vss nmos_lvt l=40n nfin=1 $ 1 fin: clock load under 1 ff
Nnod qbar_down precharge vss vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Npoe qbar en vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: static hold when stopped

* output buffers
Nnq q qbar vss vss nmos_lvt l=40n nfin=2 $ 2 fins: sixteen clock gates of div678
Npq q qbar vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: sixteen clock gates of div678
Nnqb qb q vss vss nmos_lvt l=40n nfin=1 $ 1 fin: complement, no load
Npqb qb q vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: complement, no load

cw_latch_up latch_up vss {cwire}
cw_qbar qbar vss {cwire}
cw_latch latch vss {cwire}
cw_latch_down latch_down vss {cwire}
cw_precharge precharge vss {cwire}
cw_precharge_down precharge_down vss {cwire}
cw_qbar_down qbar_down vss {cwire}
.ends
