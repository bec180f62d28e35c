tisra-sigma int1_cds transfer: x1 step per clock against the input, seven levels
* cells: int1_cds ota_fc dac1b bias vcm_div clkgen
* int1_cds with its OTA, bias from the bias block, vcm from vcm_div, int2 as its load and
* the phases from the transistor clkgen, so the edges come in clkgen's order (n0 on ph1e,
* vg on ph1, the bottom plates on ph1l). Each level runs from a reset: rst_r is released
* as a phi1 begins and three transfers follow. x1 is read late in every phi1. The first
* transfer only brings x1 to a state that a phi2 has set: in the phi1 of the release,
* x1 is still the one Chold held from the reset phi2, while Cint already carries the
* reset switch's charge (about 0.43 mV of x1 at tt), so a step read from there is off by
* that much. The second and third transfers have opposite decisions, so their DAC
* charges cancel; meas/int1tf.py fits their mean x1 step per clock against vip - vin.
* Levels u = 0, +0.75, -0.75, +0.5, -0.5, +0.25, -0.25 of full scale (VDD differential,
* common mode VDD/2), interleaved in time so that a slow drift does not read as gain.
* Ten clocks of reset first, then five clocks a level: reset phi2, reset clock, three
* transfers; 183 us in all.

* int2 is not a listed cell of the sign-off configuration
.include $ROOT/spice/int2.spice

* trap; every node 1 Tohm to ground so that the operating point exists (the OTA inputs
* and capacitor plates have no DC path). With reltol 1e-4 the levels scattered by about
* 0.1 mV at x1, as large as the bow, and the run stopped with "timestep too small" as
* clk fell after a release (clkgen's retiming latches flipping); 1e-5 ran through at tt,
* slow and fast; in an earlier form of this bench 2.5e-6 moved the steps by 2 uV or less.
.options reltol=1e-5 rshunt=1e12

Vdd vdd 0 PWL(0 0 0.5u {vdd})

* clk at VDD levels, rising at 1 us + k * 4 us, straight from the source as from ls_up's
* driver: through 1 kohm the run stopped with "timestep too small" at node clk as clk fell
* at the start of a transfer (67.0023 us at tt with trap, 83.0015 us with gear)
Vclk clk 0 PULSE(0 {vdd} 1u 5n 5n 1.995u 4u)
* rst (1 = high), scaled by the supply below. For level j it is dropped 50 ns after the
* clk rising of clock 5j + 11 (so rst_r falls as phi1 of clock 5j + 12 begins) and raised
* 50 ns after the clk rising of clock 5j + 15 (so rst_r rises as its phi2 begins). The
* OTA input common mode settles from the supply ramp over the first clocks (0.22 V high
* at 19 us, 0.06 V at 35 us at tt). With two clocks of reset ahead of the first level in
* place of ten, the first level's step moved by 0.03 mV at fast and 0.006 mV at slow,
* the others by 1 uV or less.
Vrstl rstl 0 PWL(0 0 0.5u 1 45.05u 1 45.055u 0 61.05u 0 61.055u 1 65.05u 1 65.055u 0 81.05u 0
+ 81.055u 1 85.05u 1 85.055u 0 101.05u 0 101.055u 1 105.05u 1 105.055u 0 121.05u 0 121.055u 1
+ 125.05u 1 125.055u 0 141.05u 0 141.055u 1 145.05u 1 145.055u 0 161.05u 0 161.055u 1 165.05u 1
+ 165.055u 0)
Brst rsts 0 V = v(vdd)*v(rstl)
Rrst rsts rst 1k

Xclk clk rst ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb phc rst_r rst_rb vdd 0 clkgen
* wire load estimate, as in tisra_mod
Cw_ph1 ph1 0 50f
Cw_ph1b ph1b 0 50f
Cw_ph1e ph1e 0 50f
Cw_ph1eb ph1eb 0 50f
Cw_ph1l ph1l 0 50f
Cw_ph1lb ph1lb 0 50f
Cw_ph2 ph2 0 50f
Cw_ph2b ph2b 0 50f
Cw_ph2e ph2e 0 50f
Cw_ph2eb ph2eb 0 50f
Cw_rst_r rst_r 0 30f
Cw_rst_rb rst_rb 0 30f
* comparator clock gates
Cw_phc phc 0 30f

* input level u (in volts, = u), changed in the middle of the first reset phi2 of a level
Vul ul 0 PWL(0 0 63.5u 0 63.6u 0.75 83.5u 0.75 83.6u -0.75 103.5u -0.75 103.6u 0.5 123.5u 0.5 123.6u -0.5
+ 143.5u -0.5 143.6u 0.25 163.5u 0.25 163.6u -0.25)
* vip - vin = u VDD around VDD/2; 1 kohm for the pad and wire
Bip vip_s 0 V = v(vdd)*(1 + v(ul))/2
Bin vin_s 0 V = v(vdd)*(1 - v(ul))/2
Rip vip_s vip 1k
Rin vin_s vin 1k

* decision (1 = high) for the three transfers of a level: 1, 0, 1 for u >= 0 and 0, 1, 0
* for u < 0 (y = 1 lowers x1), so x1 stays within 0.3 VDD differential (0.15 VDD a side);
* it changes 50 ns after clk rising, as the comparator's latch does
Vyl yl 0 PWL(0 0 49.05u 0 49.055u 1 53.05u 1 53.055u 0 57.05u 0 57.055u 1 73.05u 1 73.055u 0
+ 77.05u 0 77.055u 1 89.05u 1 89.055u 0 93.05u 0 93.055u 1 97.05u 1 97.055u 0 109.05u 0
+ 109.055u 1 113.05u 1 113.055u 0 117.05u 0 117.055u 1 129.05u 1 129.055u 0 133.05u 0 133.055u 1
+ 137.05u 1 137.055u 0 149.05u 0 149.055u 1 153.05u 1 153.055u 0 157.05u 0 157.055u 1 169.05u 1
+ 169.055u 0 173.05u 0 173.055u 1 177.05u 1 177.055u 0)
By ys 0 V = v(vdd)*v(yl)
Byb ybs 0 V = v(vdd)*(1 - v(yl))
Ry ys y 300
Ryb ybs yb 300

Xdiv q3 vcm q1 vdd 0 vcm_div
Xbias ibias1 ibias2 vdd 0 bias
* the OTA outputs of int1 join its feedback-capacitor node, as in tisra_mod
Xint1 vip vin y yb ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm ibias1 o1p o1n
+ o1p o1n vdd 0 int1_cds
Xint2 o1p o1n y yb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm ibias2 o2p o2n vdd 0 int2

* wire load estimate, as in tisra_mod, and the comparator's input
Cw_o1p o1p 0 40f
Cw_o1n o1n 0 40f
Cw_o2p o2p 0 50f
Cw_o2n o2n 0 50f
Cw_vip vip 0 30f
Cw_vin vin 0 30f
Cw_vcm vcm 0 60f
Cw_y y 0 40f
Cw_yb yb 0 40f

* OTA inputs start at their working common mode; left to the start-up they sit
* near 0.7 V and take some 15 clocks to recover
.ic v(xint1.vgp)={vdd/2} v(xint1.vgn)={vdd/2}

.control
set num_threads=1
save v(vdd) v(rst_r) v(ph1) v(o1p) v(o1n) v(vip_s) v(vin_s) v(y)
tran 10n 183.3u 0 20n
rusage all
let rst = v(rst_r)
let ph1 = v(ph1)
let x1 = v(o1p) - v(o1n)
let vid = v(vip_s) - v(vin_s)
let vsup = v(vdd)
let y = v(y)
set wr_singlescale
set wr_vecnames
wrdata int1tf.txt rst ph1 x1 vid vsup y
.endc
.end
