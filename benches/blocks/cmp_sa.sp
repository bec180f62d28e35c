cmp_sa: decision time at 1 mV, overdrive recovery, reset, kickback and current
* cells: cmp_sa
* post: python3 -m meas.rails cmp_sa.raw --start 2e-6
.options method=gear reltol=1e-4

* supply ramp, reset held through it
Vdd vdd 0 PWL(0 0 0.5u {vdd})
Vss vss 0 0

* int2 outputs: strobes 1..10 see +1.6 V, -1 mV, +1 mV, -1.6 V, +1 mV, -1 mV, +1 mV,
* +1 mV (in reset), +1 mV, -1 mV
Vp ps 0 PWL(0 {vdd/2+0.8} 4u {vdd/2+(0.8)} 4.01u {vdd/2+(-0.0005)} 8u {vdd/2+(-0.0005)} 8.01u {vdd/2+(0.0005)} 12u {vdd/2+(0.0005)} 12.01u {vdd/2+(-0.8)} 16u {vdd/2+(-0.8)} 16.01u {vdd/2+(0.0005)} 20u {vdd/2+(0.0005)} 20.01u {vdd/2+(-0.0005)} 24u {vdd/2+(-0.0005)} 24.01u {vdd/2+(0.0005)} 28u {vdd/2+(0.0005)} 28.01u {vdd/2+(0.0005)} 32u {vdd/2+(0.0005)} 32.01u {vdd/2+(0.0005)} 36u {vdd/2+(0.0005)} 36.01u {vdd/2+(-0.0005)})
Vn ns 0 PWL(0 {vdd/2-0.8} 4u {vdd/2-(0.8)} 4.01u {vdd/2-(-0.0005)} 8u {vdd/2-(-0.0005)} 8.01u {vdd/2-(0.0005)} 12u {vdd/2-(0.0005)} 12.01u {vdd/2-(-0.8)} 16u {vdd/2-(-0.8)} 16.01u {vdd/2-(0.0005)} 20u {vdd/2-(0.0005)} 20.01u {vdd/2-(-0.0005)} 24u {vdd/2-(-0.0005)} 24.01u {vdd/2-(0.0005)} 28u {vdd/2-(0.0005)} 28.01u {vdd/2-(0.0005)} 32u {vdd/2-(0.0005)} 32.01u {vdd/2-(0.0005)} 36u {vdd/2-(0.0005)} 36.01u {vdd/2-(-0.0005)})
Rp ps inp 10k
Rn ns inn 10k
Cp inp 0 0.5p
Cn inn 0 0.5p

* strobe from clkgen, high through phase 1
Vphc phcs 0 PULSE(0 {vdd} 1u 2n 2n 1.996u 4u)
Rphc phcs phc 1k
* reset until 0.9 us, and again from 27.5 us to 31.5 us
Vrst rsts 0 PWL(0 {vdd} 0.9u {vdd} 0.902u 0 27.5u 0 27.502u {vdd} 31.5u {vdd} 31.502u 0)
Rrst rsts rst_r 1k

Xdut inp inn phc rst_r y yb vdd vss cmp_sa
* two dac1b and one ls_dn on each output
Cy y 0 120f
Cyb yb 0 120f

.control
set num_threads=1
* every node, for the rail excursions of meas/rails.py
save all
tran 0.5n 40u
let vdd_final = v(vdd)[length(v(vdd))-1]
let vh = vdd_final/2

* y toggles at strobes 1 to 7, is forced low at 27.5 us, toggles again at strobes 9 and 10
meas tran td1 trig v(phc) val=vh rise=1 targ v(y) val=vh cross=1
meas tran td2 trig v(phc) val=vh rise=2 targ v(y) val=vh cross=2
meas tran td3 trig v(phc) val=vh rise=3 targ v(y) val=vh cross=3
meas tran td4 trig v(phc) val=vh rise=4 targ v(y) val=vh cross=4
meas tran td5 trig v(phc) val=vh rise=5 targ v(y) val=vh cross=5
meas tran td6 trig v(phc) val=vh rise=6 targ v(y) val=vh cross=6
meas tran td7 trig v(phc) val=vh rise=7 targ v(y) val=vh cross=7
meas tran td9 trig v(phc) val=vh rise=9 targ v(y) val=vh cross=9
meas tran td10 trig v(phc) val=vh rise=10 targ v(y) val=vh cross=10
meas tran t_rst trig v(rst_r) val=vh rise=1 targ v(y) val=vh cross=8
meas tran y_in_rst max v(y) from=27.6u to=31.5u
meas tran t_y3 when v(y)=vh cross=1 from=9u
meas tran t_yb3 when v(yb)=vh cross=1 from=9u
* y settled in each phase 1, sampled before every strobe
meas tran y1 find v(y) at=2.9u
meas tran y2 find v(y) at=6.9u
meas tran y3 find v(y) at=10.9u
meas tran y4 find v(y) at=14.9u
meas tran y5 find v(y) at=18.9u
meas tran y6 find v(y) at=22.9u
meas tran y7 find v(y) at=26.9u
meas tran y8 find v(y) at=30.9u
meas tran y9 find v(y) at=34.9u
meas tran y10 find v(y) at=38.9u

* differential kickback at strobe 3 (+1 mV)
let vdiff = v(inp) - v(inn)
meas tran kmax max vdiff from=9u to=11u
meas tran kmin min vdiff from=9u to=11u
meas tran idd avg i(vdd) from=5u to=25u

let t1mv = max(max(max(td2, td3), max(td5, td6)), max(td7, max(td9, td10)))
let tbig = max(td1, td4)
let tdec_1mv_ns = t1mv*1e9
let tdec_big_ns = tbig*1e9
let trst_ns = t_rst*1e9
let pattern = 512*(y1 gt vh) + 256*(y2 gt vh) + 128*(y3 gt vh) + 64*(y4 gt vh) + 32*(y5 gt vh) + 16*(y6 gt vh) + 8*(y7 gt vh) + 4*(y8 gt vh) + 2*(y9 gt vh) + (y10 gt vh)
let kick_mv = (kmax - kmin)*1e3
let idd_ua = -idd*1e6
let yskew_ns = (t_yb3 - t_y3)*1e9
echo "tdec_1mv_ns = $&tdec_1mv_ns"
echo "tdec_big_ns = $&tdec_big_ns"
echo "rst_to_y_ns = $&trst_ns"
echo "y_max_in_reset_v = $&y_in_rst"
echo "y_pattern = $&pattern"
echo "y_yb_skew_ns = $&yskew_ns"
echo "kick_pp_mv = $&kick_mv"
echo "idd_ua = $&idd_ua"
set wr_singlescale
set wr_vecnames
wrdata cmp_waves.txt v(phc) v(rst_r) v(y) v(yb) v(xdut.outm) v(xdut.outp)
set filetype=binary
write cmp_sa.raw
.endc
.end
