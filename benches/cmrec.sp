cmrec: common-mode recovery of int1's n0 and vg nets from either rail after a stopped clock
Vsupply vdd 0 {vdd}

* phases from the bench: stopped in phi2 for 10 ms, then 2000 clocks; rst_r for the first 8 of them
Vph1 s_ph1 0 PULSE(0 {vdd} 10.000025m 5n 5n 1945n 4u)
Rph1 s_ph1 ph1 300
Vph1b s_ph1b 0 PULSE({vdd} 0 10.000025m 5n 5n 1945n 4u)
Rph1b s_ph1b ph1b 300
* late phase: rises with ph1, falls 5 ns after it and 45 ns before phi2 rises
Vph1l s_ph1l 0 PULSE(0 {vdd} 10.000025m 5n 5n 1950n 4u)
Rph1l s_ph1l ph1l 300
Vph1lb s_ph1lb 0 PULSE({vdd} 0 10.000025m 5n 5n 1950n 4u)
Rph1lb s_ph1lb ph1lb 300
Vph1e s_ph1e 0 PULSE(0 {vdd} 10.000025m 5n 5n 1935n 4u)
Rph1e s_ph1e ph1e 300
Vph1eb s_ph1eb 0 PULSE({vdd} 0 10.000025m 5n 5n 1935n 4u)
Rph1eb s_ph1eb ph1eb 300
Vph2 s_ph2 0 PULSE({vdd} 0 10m 5n 5n 2020n 4u)
Rph2 s_ph2 ph2 300
Vph2b s_ph2b 0 PULSE(0 {vdd} 10m 5n 5n 2020n 4u)
Rph2b s_ph2b ph2b 300
Vph2e s_ph2e 0 PULSE({vdd} 0 9.99999m 5n 5n 2030n 4u)
Rph2e s_ph2e ph2e 300
Vph2eb s_ph2eb 0 PULSE(0 {vdd} 9.99999m 5n 5n 2030n 4u)
Rph2eb s_ph2eb ph2eb 300
Vrst s_rst 0 PWL(0 {vdd} 10.0315m {vdd} 10.03151m 0)
Rrst s_rst rst_r 300
Vrstb s_rstb 0 PWL(0 0 10.0315m 0 10.03151m {vdd})
Rrstb s_rstb rst_rb 300

* y = 0110..., changing in phi1
Vy y_s 0 PULSE(0 {vdd} 10.037m 5n 5n 7995n 16u)
Ry y_s y 300
Vyb yb_s 0 PULSE({vdd} 0 10.037m 5n 5n 7995n 16u)
Ryb yb_s yb 300
Vtm0 tm0_s 0 {vdd}
Rtm0 tm0_s tm0 1k

Xdiv q3 vcm q1 vdd 0 vcm_div
Xbias ib_high ib_spare1 vdd 0 bias
Xbias2 ib_low ib_spare2 vdd 0 bias
Rspare1 ib_spare1 0 100k
Rspare2 ib_spare2 0 100k
* both inputs to vcm (tm = 01)
Xmux vcm vcm q1 vcm q3 tm0 0 vip vin vdd 0 testmux

* one integrator started with n0 and vg at VDD, one at ground
Xhigh vip vin y yb ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm ib_high oh_p oh_n
+ oh_p oh_n vdd 0 int1_cds
Xlow vip vin y yb ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm ib_low ol_p ol_n
+ ol_p ol_n vdd 0 int1_cds
* int2's sampling capacitors stand in for its input
Chp oh_p 0 1p
Chn oh_n 0 1p
Clp ol_p 0 1p
Cln ol_n 0 1p

.ic v(xhigh.n0p)={vdd} v(xhigh.n0n)={vdd} v(xhigh.vgp)={vdd} v(xhigh.vgn)={vdd}
.ic v(xlow.n0p)=0 v(xlow.n0n)=0 v(xlow.vgp)=0 v(xlow.vgn)=0

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(ph2) v(vdd) v(xhigh.vgp) v(xhigh.vgn) v(xlow.vgp) v(xlow.vgn)
tran 10n 18.004m 0 50n
set wr_singlescale
set wr_vecnames
wrdata cmrec.txt v(ph2) v(vdd) v(xhigh.vgp) v(xhigh.vgn) v(xlow.vgp) v(xlow.vgn)
.endc
.end
