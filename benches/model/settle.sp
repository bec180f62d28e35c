model settle: int1 and int2 settling at the end of the first phi2 after reset, u = +1, y = 0
* The settle row's deck with int2's output written too: int2's first transfer after reset
* carries only its DAC step (its input sampled the reset x1), which copy b settles fully.
* Copy a runs the normal clock. Copy b is the same circuit whose first phi2
* after reset lasts ten times longer, and gives the settled value.

* int1_cds is a listed cell, which signoff supplies; int2 is not
.include $ROOT/spice/int2.spice

* supply ramp: the operating point at full supply fails at the fast corner
Vdd vdd 0 PWL(0 0 0.5u {vdd})

* input, full scale
Vip vip_s 0 {vdd}
Vin vin_s 0 0

* decision held at 0, so the DAC adds to the input
Vy y_s 0 0
Vyb yb_s 0 {vdd}

* reset, released just before the phi1 of cycle 2; the clock starts at 1 us
Vrst rst_s 0 PWL(0 {vdd} 9000n {vdd} 9005n 0)
Vrstb rstb_s 0 PWL(0 0 9000n 0 9005n {vdd})

* copy a: clock phases, 4 us period, in clkgen's order: the early phases fall 10 ns
* before ph1 (and ph2), the late phase 5 ns after ph1, and phi2 rises 45 ns after the
* late phase falls (the non-overlap gap counts from ph1l); a phase's edges rise together
Va_ph1 s_ph1_a 0 PULSE(0 {vdd} 1025n 5n 5n 1945n 4u)
Ra_ph1 s_ph1_a ph1_a 300
Va_ph1b s_ph1b_a 0 PULSE({vdd} 0 1025n 5n 5n 1945n 4u)
Ra_ph1b s_ph1b_a ph1b_a 300
Va_ph1l s_ph1l_a 0 PULSE(0 {vdd} 1025n 5n 5n 1950n 4u)
Ra_ph1l s_ph1l_a ph1l_a 300
Va_ph1lb s_ph1lb_a 0 PULSE({vdd} 0 1025n 5n 5n 1950n 4u)
Ra_ph1lb s_ph1lb_a ph1lb_a 300
Va_ph1e s_ph1e_a 0 PULSE(0 {vdd} 1025n 5n 5n 1935n 4u)
Ra_ph1e s_ph1e_a ph1e_a 300
Va_ph1eb s_ph1eb_a 0 PULSE({vdd} 0 1025n 5n 5n 1935n 4u)
Ra_ph1eb s_ph1eb_a ph1eb_a 300
Va_ph2 s_ph2_a 0 PULSE(0 {vdd} 3025n 5n 5n 1945n 4u)
Ra_ph2 s_ph2_a ph2_a 300
Va_ph2b s_ph2b_a 0 PULSE({vdd} 0 3025n 5n 5n 1945n 4u)
Ra_ph2b s_ph2b_a ph2b_a 300
Va_ph2e s_ph2e_a 0 PULSE(0 {vdd} 3025n 5n 5n 1935n 4u)
Ra_ph2e s_ph2e_a ph2e_a 300
Va_ph2eb s_ph2eb_a 0 PULSE({vdd} 0 3025n 5n 5n 1935n 4u)
Ra_ph2eb s_ph2eb_a ph2eb_a 300

* copy b: the same edges, with the phi2 of cycle 2 ten times longer
Vb_ph1 s_ph1_b 0 PWL(0 0 1025n 0 1030n {vdd} 2975n {vdd} 2980n 0 5025n 0 5030n {vdd} 6975n {vdd} 6980n 0 9025n 0 9030n {vdd} 10975n {vdd} 10980n 0)
Rb_ph1 s_ph1_b ph1_b 300
Vb_ph1b s_ph1b_b 0 PWL(0 {vdd} 1025n {vdd} 1030n 0 2975n 0 2980n {vdd} 5025n {vdd} 5030n 0 6975n 0 6980n {vdd} 9025n {vdd} 9030n 0 10975n 0 10980n {vdd})
Rb_ph1b s_ph1b_b ph1b_b 300
Vb_ph1l s_ph1l_b 0 PWL(0 0 1025n 0 1030n {vdd} 2980n {vdd} 2985n 0 5025n 0 5030n {vdd} 6980n {vdd} 6985n 0 9025n 0 9030n {vdd} 10980n {vdd} 10985n 0)
Rb_ph1l s_ph1l_b ph1l_b 300
Vb_ph1lb s_ph1lb_b 0 PWL(0 {vdd} 1025n {vdd} 1030n 0 2980n 0 2985n {vdd} 5025n {vdd} 5030n 0 6980n 0 6985n {vdd} 9025n {vdd} 9030n 0 10980n 0 10985n {vdd})
Rb_ph1lb s_ph1lb_b ph1lb_b 300
Vb_ph1e s_ph1e_b 0 PWL(0 0 1025n 0 1030n {vdd} 2965n {vdd} 2970n 0 5025n 0 5030n {vdd} 6965n {vdd} 6970n 0 9025n 0 9030n {vdd} 10965n {vdd} 10970n 0)
Rb_ph1e s_ph1e_b ph1e_b 300
Vb_ph1eb s_ph1eb_b 0 PWL(0 {vdd} 1025n {vdd} 1030n 0 2965n 0 2970n {vdd} 5025n {vdd} 5030n 0 6965n 0 6970n {vdd} 9025n {vdd} 9030n 0 10965n 0 10970n {vdd})
Rb_ph1eb s_ph1eb_b ph1eb_b 300
Vb_ph2 s_ph2_b 0 PWL(0 0 3025n 0 3030n {vdd} 4975n {vdd} 4980n 0 7025n 0 7030n {vdd} 8975n {vdd} 8980n 0 11025n 0 11030n {vdd} 30525n {vdd} 30530n 0)
Rb_ph2 s_ph2_b ph2_b 300
Vb_ph2b s_ph2b_b 0 PWL(0 {vdd} 3025n {vdd} 3030n 0 4975n 0 4980n {vdd} 7025n {vdd} 7030n 0 8975n 0 8980n {vdd} 11025n {vdd} 11030n 0 30525n 0 30530n {vdd})
Rb_ph2b s_ph2b_b ph2b_b 300
Vb_ph2e s_ph2e_b 0 PWL(0 0 3025n 0 3030n {vdd} 4965n {vdd} 4970n 0 7025n 0 7030n {vdd} 8965n {vdd} 8970n 0 11025n 0 11030n {vdd} 30515n {vdd} 30520n 0)
Rb_ph2e s_ph2e_b ph2e_b 300
Vb_ph2eb s_ph2eb_b 0 PWL(0 {vdd} 3025n {vdd} 3030n 0 4965n 0 4970n {vdd} 7025n {vdd} 7030n 0 8965n 0 8970n {vdd} 11025n {vdd} 11030n 0 30515n 0 30520n {vdd})
Rb_ph2eb s_ph2eb_b ph2eb_b 300

* copy a
Rip_a vip_s vip_a 1k
Rin_a vin_s vin_a 1k
Ry_a y_s y_a 300
Ryb_a yb_s yb_a 300
Rrst_a rst_s rst_a 300
Rrstb_a rstb_s rstb_a 300
Xvcm_a q3_a vcm_a q1_a vdd 0 vcm_div
Xbias_a ibias1_a ibias2_a vdd 0 bias
Xint1_a vip_a vin_a y_a yb_a ph1_a ph1b_a ph1e_a ph1eb_a ph1l_a ph1lb_a ph2_a ph2b_a ph2e_a ph2eb_a
+ rst_a rstb_a vcm_a ibias1_a o1p_a o1n_a o1p_a o1n_a vdd 0 int1_cds
Xint2_a o1p_a o1n_a y_a yb_a ph1_a ph1b_a ph1e_a ph1eb_a ph2_a ph2b_a ph2e_a ph2eb_a rst_a rstb_a
+ vcm_a ibias2_a o2p_a o2n_a vdd 0 int2

* copy b
Rip_b vip_s vip_b 1k
Rin_b vin_s vin_b 1k
Ry_b y_s y_b 300
Ryb_b yb_s yb_b 300
Rrst_b rst_s rst_b 300
Rrstb_b rstb_s rstb_b 300
Xvcm_b q3_b vcm_b q1_b vdd 0 vcm_div
Xbias_b ibias1_b ibias2_b vdd 0 bias
Xint1_b vip_b vin_b y_b yb_b ph1_b ph1b_b ph1e_b ph1eb_b ph1l_b ph1lb_b ph2_b ph2b_b ph2e_b ph2eb_b
+ rst_b rstb_b vcm_b ibias1_b o1p_b o1n_b o1p_b o1n_b vdd 0 int1_cds
Xint2_b o1p_b o1n_b y_b yb_b ph1_b ph1b_b ph1e_b ph1eb_b ph2_b ph2b_b ph2e_b ph2eb_b rst_b rstb_b
+ vcm_b ibias2_b o2p_b o2n_b vdd 0 int2

.options method=gear reltol=1e-5 vntol=1e-7 trtol=1 rshunt=1e12

* Every node gets 1 Tohm to ground so that the operating point exists: the OTA
* inputs and the capacitor plates have no DC path.
* OTA inputs start at their working common mode, not near 0.7 V as the
* start-up leaves them, because two reset clocks do not restore it.
.ic v(xint1_a.vgp)={vdd/2} v(xint1_a.vgn)={vdd/2} v(xint1_b.vgp)={vdd/2} v(xint1_b.vgn)={vdd/2}

.control
set num_threads=1
save v(o1p_a) v(o1n_a) v(o1p_b) v(o1n_b) v(o2p_a) v(o2n_a) v(o2p_b) v(o2n_b) v(ph2e_a) v(ph2e_b) v(rst_a)
tran 5n 30.6u 0 10n
rusage all
let x1_a = v(o1p_a) - v(o1n_a)
let x1_b = v(o1p_b) - v(o1n_b)
let x2_a = v(o2p_a) - v(o2n_a)
let x2_b = v(o2p_b) - v(o2n_b)
let ph2e_a = v(ph2e_a)
let ph2e_b = v(ph2e_b)
let rst = v(rst_a)
set wr_singlescale
set wr_vecnames
wrdata settle.txt rst ph2e_a ph2e_b x1_a x1_b x2_a x2_b
.endc
.end
