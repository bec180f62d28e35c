tisra-sigma int1_cds input offset, both inputs to vcm, y = 0110 repeated
* The mux holds both inputs at vcm and the DAC pattern returns x1 to its start
* every four clocks, so the four-clock mean of x1 drifts only by the offset;
* meas/offset.py turns the drift into the figure.
* The pattern keeps the mean of x1 at zero. With y = 0101 the mean sits at
* +0.1 VDD, and the integrator's leak (about 2e-4 a clock at tt) read as
* -0.37 mV of offset.

* supply ramp: the operating point at full supply fails at the fast corner
Vdd vdd 0 PWL(0 0 0.8u {vdd})

* clock phases from 1 us, 4 us period, in clkgen's order: the early phases fall 10 ns
* before ph1, the late phase 5 ns after it, and phi2 rises 45 ns after the late phase
* falls (the non-overlap gap counts from ph1l); all phase-1 edges rise together
Vph1 s_ph1 0 PULSE(0 {vdd} 1025n 5n 5n 1945n 4u)
Rph1 s_ph1 ph1 300
Vph1b s_ph1b 0 PULSE({vdd} 0 1025n 5n 5n 1945n 4u)
Rph1b s_ph1b ph1b 300
Vph1l s_ph1l 0 PULSE(0 {vdd} 1025n 5n 5n 1950n 4u)
Rph1l s_ph1l ph1l 300
Vph1lb s_ph1lb 0 PULSE({vdd} 0 1025n 5n 5n 1950n 4u)
Rph1lb s_ph1lb ph1lb 300
Vph1e s_ph1e 0 PULSE(0 {vdd} 1025n 5n 5n 1935n 4u)
Rph1e s_ph1e ph1e 300
Vph1eb s_ph1eb 0 PULSE({vdd} 0 1025n 5n 5n 1935n 4u)
Rph1eb s_ph1eb ph1eb 300
Vph2 s_ph2 0 PULSE(0 {vdd} 3025n 5n 5n 1945n 4u)
Rph2 s_ph2 ph2 300
Vph2b s_ph2b 0 PULSE({vdd} 0 3025n 5n 5n 1945n 4u)
Rph2b s_ph2b ph2b 300
Vph2e s_ph2e 0 PULSE(0 {vdd} 3025n 5n 5n 1935n 4u)
Rph2e s_ph2e ph2e 300
Vph2eb s_ph2eb 0 PULSE({vdd} 0 3025n 5n 5n 1935n 4u)
Rph2eb s_ph2eb ph2eb 300

* reset for 8 clocks, released just before the phi1 of cycle 8
Vrst s_rst 0 PWL(0 {vdd} 33u {vdd} 33.005u 0)
Rrst s_rst rst_r 300
Vrstb s_rstb 0 PWL(0 0 33u 0 33.005u {vdd})
Rrstb s_rstb rst_rb 300

* decision: 0 for the first transfer after release, then 1, 1, 0, 0, 1, 1 ...
* edges in the middle of phi1
Vy y_s 0 PULSE(0 {vdd} 38u 5n 5n 7995n 16u)
Ry y_s y 300
Vyb yb_s 0 PULSE({vdd} 0 38u 5n 5n 7995n 16u)
Ryb yb_s yb 300
* test mode 01: both inputs to vcm; the pads sit at the rails to show isolation
Vtm0 tm0_s 0 {vdd}
Rtm0 tm0_s tm0 1k
Vtm1 tm1_s 0 0
Rtm1 tm1_s tm1 1k
Vinp inp_s 0 {vdd}
Rinp inp_s inp 1k
Vinn inn_s 0 0
Rinn inn_s inn 1k

Xdiv q3 vcm q1 vdd 0 vcm_div
Xbias ibias1 ibias2 vdd 0 bias
Xmux inp inn q1 vcm q3 tm0 tm1 vip vin vdd 0 testmux
Xint1 vip vin y yb ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm ibias1 o1p o1n
+ o1p o1n vdd 0 int1_cds

* int2 input load: Cin2 sampled from o1 in phi1, its plates shorted in phi2
XMlp1 o1p ph1 lbp 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlp2 o1p ph1b lbp vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMln1 o1n ph1 lbn 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMln2 o1n ph1b lbn vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMls1 lbp ph2 lbn 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMls2 lbp ph2b lbn vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XClp lbp vcm cap_cmim w=25.8u l=25.8u
XCln lbn vcm cap_cmim w=25.8u l=25.8u

* Every node gets 1 Tohm to ground so that the operating point exists: the OTA
* inputs and the capacitor plates have no DC path. It leaks under 10 aC a node
* and clock.
.options method=gear reltol=1e-4 rshunt=1e12

* OTA inputs start at their working common mode; left to the start-up they sit
* near 0.7 V and take some 15 clocks to recover
.ic v(xint1.vgp)={vdd/2} v(xint1.vgn)={vdd/2}

.control
set num_threads=1
save v(o1p) v(o1n) v(ph1) v(rst_r)
* to the 16th phi1 sample after the release (meas/offset.py, cycles 4 to 15); a run
* of 127 us is the same up to 96 us, as the step sequence does not look ahead
tran 10n 96u 0 10n
rusage all
let x1 = v(o1p) - v(o1n)
let ph1 = v(ph1)
let rst = v(rst_r)
set wr_singlescale
set wr_vecnames
wrdata offset.txt rst ph1 x1
.endc
.end
