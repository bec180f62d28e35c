cmrec: common-mode recovery of int1's n0 and vg nets from either rail after a stopped clock
.include spice/int1_cds.spice

Vsupply vdd 0 {vdd}

* clock stopped low (phi2) for 10 ms, then 2000 clocks; rst for the first 8 of them
Vclk clk_s 0 PULSE(0 {vdd} 10m 5n 5n {2u-5n} 4u)
Rclk clk_s clk 1k
Vrst rst_s 0 PWL(0 {vdd} 10.03m {vdd} 10.03m 0)
Rrst rst_s rst 1k
Vtm tm_s 0 {vdd}
Rtm tm_s tm0 1k

* y = 1010..., changing in phi1
Vy y_s 0 PULSE(0 {vdd} {10m+1u} 5n 5n {4u-5n} 8u)
Vyb yb_s 0 PULSE({vdd} 0 {10m+1u} 5n 5n {4u-5n} 8u)
Ry y_s y 1k
Ryb yb_s yb 1k

Xclk clk rst ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc rst_r rst_rb vdd 0 clkgen
Xdiv q3 vcm q1 vdd 0 vcm_div
Xbias ib_high ib_spare1 vdd 0 bias
Xbias2 ib_low ib_spare2 vdd 0 bias
Rspare1 ib_spare1 0 100k
Rspare2 ib_spare2 0 100k
* both inputs to vcm (tm = 01)
Xmux vcm vcm q1 vcm q3 tm0 0 vip vin vdd 0 testmux

* one integrator started with n0 and vg at VDD, one at ground
Xhigh vip vin y yb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm ib_high oh_p oh_n oh_p oh_n vdd 0
+ int1_cds
Xlow vip vin y yb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm ib_low ol_p ol_n ol_p ol_n vdd 0
+ int1_cds
* int2's sampling capacitors stand in for its input
Chp oh_p 0 1p
Chn oh_n 0 1p
Clp ol_p 0 1p
Cln ol_n 0 1p

.ic v(xhigh.n0p)={vdd} v(xhigh.n0n)={vdd} v(xhigh.vgp)={vdd} v(xhigh.vgn)={vdd}
.ic v(xlow.n0p)=0 v(xlow.n0n)=0 v(xlow.vgp)=0 v(xlow.vgn)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(vdd) v(xhigh.vgp) v(xhigh.vgn) v(xlow.vgp) v(xlow.vgn)
tran 200n 18.1m 0 200n
set wr_singlescale
set wr_vecnames
wrdata cmrec.txt v(clk) v(vdd) v(xhigh.vgp) v(xhigh.vgn) v(xlow.vgp) v(xlow.vgn)
.endc
.end
