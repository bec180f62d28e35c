* tisra_mod: second-order delta-sigma modulator, top level
.subckt tisra_mod vdd vddd vss inp inn clk rst tm0 tm1 y

* digital inputs up to VDD
Xup_clk clk clk_h vddd vdd vss ls_up
Xup_rst rst rst_h vddd vdd vss ls_up
Xup_tm0 tm0 tm0_h vddd vdd vss ls_up
Xup_tm1 tm1 tm1_h vddd vdd vss ls_up

* clocks and references
Xclk clk_h rst_h ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb phc rst_r rst_rb vdd vss clkgen
Xdiv q3 vcm q1 vdd vss vcm_div
Xbias ibias1 ibias2 vdd vss bias

* signal path
Xmux inp inn q1 vcm q3 tm0_h tm1_h vip vin vdd vss testmux
* the OTA outputs of int1 join its feedback-capacitor node here
Xint1 vip vin yc ycb ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm ibias1 o1p o1n o1p o1n vdd vss
+ int1_cds
Xint2 o1p o1n yc ycb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm ibias2 o2p o2n vdd vss int2
Xcmp o2p o2n phc rst_r yc ycb vdd vss cmp_sa
Xdn yc y vddd vdd vss ls_dn

* wire load estimate: routing between blocks, 1 um metal at about 0.1 fF/um
Cw_o1p o1p vss 40f
Cw_o1n o1n vss 40f
Cw_o2p o2p vss 30f
Cw_o2n o2n vss 30f
Cw_vip vip vss 30f
Cw_vin vin vss 30f
Cw_vcm vcm vss 60f
Cw_yc yc vss 40f
Cw_ycb ycb vss 40f
Cw_ph1 ph1 vss 50f
Cw_ph1b ph1b vss 50f
Cw_ph1e ph1e vss 50f
Cw_ph1eb ph1eb vss 50f
Cw_ph1l ph1l vss 50f
Cw_ph1lb ph1lb vss 50f
Cw_ph2 ph2 vss 50f
Cw_ph2b ph2b vss 50f
Cw_ph2e ph2e vss 50f
Cw_ph2eb ph2eb vss 50f
Cw_phc phc vss 20f
Cw_rst_r rst_r vss 30f
Cw_rst_rb rst_rb vss 30f
.ends tisra_mod
