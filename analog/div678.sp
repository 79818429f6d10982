.subckt div678 clk nsel0 nsel1 rstb fb vdd vss

* flip-flop 1
Nplu1 latch_up1 next vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nplc1 latch1 clk latch_up1 vdd pmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Nnld1 latch1 next latch_down1 vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnlr1 latch_down1 rstb vss vss nmos_lvt l=40n nfin=1 $ 1 fin: cuts pull-down in reset
Nplr1 latch1 rstb vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: sets latch in reset
Nppc1 precharge1 clk vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Nnpd1 precharge1 latch1 precharge_down1 vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnpc1 precharge_down1 clk vss vss nmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Npou1 qbar1 precharge1 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnoc1 qbar1 clk qbar_down1 vss nmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Nnod1 qbar_down1 precharge1 vss vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Npor1 qbar1 rstb vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: static hold in reset
Nnq1 q1 qbar1 vss vss nmos_lvt l=40n nfin=1 $ 1 fin: two gate loads
Npq1 q1 qbar1 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: two gate loads

* flip-flop 2
Nplu2 latch_up2 q1 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nplc2 latch2 clk latch_up2 vdd pmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Nnld2 latch2 q1 latch_down2 vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnlr2 latch_down2 rstb vss vss nmos_lvt l=40n nfin=1 $ 1 fin: cuts pull-down in reset
Nplr2 latch2 rstb vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: sets latch in reset
Nppc2 precharge2 clk vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Nnpd2 precharge2 latch2 precharge_down2 vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnpc2 precharge_down2 clk vss vss nmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Npou2 qbar2 precharge2 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnoc2 qbar2 clk qbar_down2 vss nmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Nnod2 qbar_down2 precharge2 vss vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Npor2 qbar2 rstb vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: static hold in reset
Nnq2 q2 qbar2 vss vss nmos_lvt l=40n nfin=1 $ 1 fin: two gate loads
Npq2 q2 qbar2 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: two gate loads

* flip-flop 3
Nplu3 latch_up3 q2 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nplc3 latch3 clk latch_up3 vdd pmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Nnld3 latch3 q2 latch_down3 vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnlr3 latch_down3 rstb vss vss nmos_lvt l=40n nfin=1 $ 1 fin: cuts pull-down in reset
Nplr3 latch3 rstb vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: sets latch in reset
Nppc3 precharge3 clk vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Nnpd3 precharge3 latch3 precharge_down3 vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnpc3 precharge_down3 clk vss vss nmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Npou3 qbar3 precharge3 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnoc3 qbar3 clk qbar_down3 vss nmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Nnod3 qbar_down3 precharge3 vss vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Npor3 qbar3 rstb vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: static hold in reset
Nnq3 q3 qbar3 vss vss nmos_lvt l=40n nfin=1 $ 1 fin: four gate loads
Npq3 q3 qbar3 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: four gate loads

* flip-flop 4
Nplu4 latch_up4 q3 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nplc4 latch4 clk latch_up4 vdd pmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Nnld4 latch4 q3 latch_down4 vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnlr4 latch_down4 rstb vss vss nmos_lvt l=40n nfin=1 $ 1 fin: cuts pull-down in reset
Nplr4 latch4 rstb vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: sets latch in reset
Nppc4 precharge4 clk vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Nnpd4 precharge4 latch4 precharge_down4 vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnpc4 precharge_down4 clk vss vss nmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Npou4 qbar4 precharge4 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Nnoc4 qbar4 clk qbar_down4 vss nmos_lvt l=40n nfin=1 $ 1 fin: light clock load
Nnod4 qbar_down4 precharge4 vss vss nmos_lvt l=40n nfin=1 $ 1 fin: speed margin over 4x
Npor4 qbar4 rstb vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: static hold in reset
Nnq4 fb qbar4 vss vss nmos_lvt l=40n nfin=2 $ 2 fins: detector input and feedback
Npq4 fb qbar4 vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: detector input and feedback

* ratio decode
Npsa six_up nsel0 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: static select
Npsb six nsel1 six_up vdd pmos_lvt l=40n nfin=1 $ 1 fin: static select
Nnsa six nsel0 vss vss nmos_lvt l=40n nfin=1 $ 1 fin: static select
Nnsb six nsel1 vss vss nmos_lvt l=40n nfin=1 $ 1 fin: static select

* johnson feedback
* next = !(correct | (fb | six) & (q3 | nsel1)), so divide by 8 takes !fb, 7 takes !(q3 & fb) and 6 takes !q3
Nnfa next fb feedback_down vss nmos_lvt l=40n nfin=1 $ 1 fin: one gate in the loop
Nnfb next six feedback_down vss nmos_lvt l=40n nfin=1 $ 1 fin: one gate in the loop
Nnfc feedback_down q3 vss vss nmos_lvt l=40n nfin=1 $ 1 fin: one gate in the loop
Nnfd feedback_down nsel1 vss vss nmos_lvt l=40n nfin=1 $ 1 fin: one gate in the loop
Nnfe next correct vss vss nmos_lvt l=40n nfin=1 $ 1 fin: only acts outside the counting cycle
Npfe feedback_top correct vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins: third device in the pull-up stack
Npfa feedback_up4 fb feedback_top vdd pmos_lvt l=40n nfin=1 $ 1 fin: one gate in the loop
Npfb next six feedback_up4 vdd pmos_lvt l=40n nfin=1 $ 1 fin: one gate in the loop
Npfc feedback_up3 q3 feedback_top vdd pmos_lvt l=40n nfin=1 $ 1 fin: one gate in the loop
Npfd next nsel1 feedback_up3 vdd pmos_lvt l=40n nfin=1 $ 1 fin: one gate in the loop

* self-correction
* correct = q3 & !q2 at divide by 8 and q2 & !q1 at divide by 6, low at divide by 7. Neither term is
* high in a counting state whose next bit is 1, and each one breaks the ratio's second loop.
Nnsel1_inv_n nsel1_b nsel1 vss vss nmos_lvt l=40n nfin=1 $ 1 fin: static select
Npsel1_inv_p nsel1_b nsel1 vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: static select
Nnsix_inv_n six_b six vss vss nmos_lvt l=40n nfin=1 $ 1 fin: static select
Npsix_inv_p six_b six vdd vdd pmos_lvt l=40n nfin=1 $ 1 fin: static select
* one fin throughout: off the counting path
Nnca correct nsel1_b correct_down vss nmos_lvt l=40n nfin=1
Nncb correct qbar3 correct_down vss nmos_lvt l=40n nfin=1
Nncc correct q2 correct_down vss nmos_lvt l=40n nfin=1
Nncd correct_down six_b vss vss nmos_lvt l=40n nfin=1
Nnce correct_down qbar2 vss vss nmos_lvt l=40n nfin=1
Nncf correct_down q1 vss vss nmos_lvt l=40n nfin=1
Npca correct_up8a nsel1_b vdd vdd pmos_lvt l=40n nfin=1
Npcb correct_up8b qbar3 correct_up8a vdd pmos_lvt l=40n nfin=1
Npcc correct q2 correct_up8b vdd pmos_lvt l=40n nfin=1
Npcd correct_up6a six_b vdd vdd pmos_lvt l=40n nfin=1
Npce correct_up6b qbar2 correct_up6a vdd pmos_lvt l=40n nfin=1
Npcf correct q1 correct_up6b vdd pmos_lvt l=40n nfin=1

cw_latch_up1 latch_up1 vss {cwire}
cw_next next vss {cwire}
cw_latch1 latch1 vss {cwire}
cw_latch_down1 latch_down1 vss {cwire}
cw_precharge1 precharge1 vss {cwire}
cw_precharge_down1 precharge_down1 vss {cwire}
cw_qbar1 qbar1 vss {cwire}
cw_qbar_down1 qbar_down1 vss {cwire}
cw_q1 q1 vss {cwire}
cw_latch_up2 latch_up2 vss {cwire}
cw_latch2 latch2 vss {cwire}
cw_latch_down2 latch_down2 vss {cwire}
cw_precharge2 precharge2 vss {cwire}
cw_precharge_down2 precharge_down2 vss {cwire}
cw_qbar2 qbar2 vss {cwire}
cw_qbar_down2 qbar_down2 vss {cwire}
cw_q2 q2 vss {cwire}
cw_latch_up3 latch_up3 vss {cwire}
cw_latch3 latch3 vss {cwire}
cw_latch_down3 latch_down3 vss {cwire}
cw_precharge3 precharge3 vss {cwire}
cw_precharge_down3 precharge_down3 vss {cwire}
cw_qbar3 qbar3 vss {cwire}
cw_qbar_down3 qbar_down3 vss {cwire}
cw_q3 q3 vss {cwire}
cw_latch_up4 latch_up4 vss {cwire}
cw_latch4 latch4 vss {cwire}
cw_latch_down4 latch_down4 vss {cwire}
cw_precharge4 precharge4 vss {cwire}
cw_precharge_down4 precharge_down4 vss {cwire}
cw_qbar4 qbar4 vss {cwire}
cw_qbar_down4 qbar_down4 vss {cwire}
cw_six_up six_up vss {cwire}
cw_six six vss {cwire}
cw_feedback_down feedback_down vss {cwire}
cw_feedback_up4 feedback_up4 vss {cwire}
cw_feedback_up3 feedback_up3 vss {cwire}
cw_feedback_top feedback_top vss {cwire}
cw_nsel1_b nsel1_b vss {cwire}
cw_six_b six_b vss {cwire}
cw_correct correct vss {cwire}
cw_correct_down correct_down vss {cwire}
cw_correct_up8a correct_up8a vss {cwire}
cw_correct_up8b correct_up8b vss {cwire}
cw_correct_up6a correct_up6a vss {cwire}
cw_correct_up6b correct_up6b vss {cwire}
.ends
