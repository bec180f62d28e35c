ls_up, clkgen, cmp_sa and ls_dn: release latency and y during reset
* cells: ls_up clkgen cmp_sa ls_dn
.options method=gear reltol=1e-4

Vdd vdd 0 PWL(0 0 0.5u {vdd})
Vddd vddd 0 PWL(0 0 0.5u {vddd})
Vss vss 0 0

* sequencer side: posedge n of clk at 1 us + n * 4 us, mod_rst dropped 50 ns after posedge 5
Vclk clks 0 PULSE(0 {vddd} 1u 5n 5n 1.995u 4u)
Rclk clks clkd 1k
Vrst rsts 0 PWL(0 {vddd} 21.05u {vddd} 21.055u 0)
Rrst rsts rstd 1k
* wire from the sequencer
Cclkd clkd 0 20f
Crstd rstd 0 20f
Xlc clkd clk vddd vdd vss ls_up
Xlr rstd rst vddd vdd vss ls_up

Xclk clk rst ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb phc rst_r rst_rb vdd vss clkgen
C1 ph1 0 450f
C2 ph1b 0 450f
C3 ph1e 0 450f
C4 ph1eb 0 450f
C4l ph1l 0 450f
C4lb ph1lb 0 450f
C5 ph2 0 450f
C6 ph2b 0 450f
C7 ph2e 0 450f
C8 ph2eb 0 450f
C9 rst_r 0 450f
C10 rst_rb 0 450f

* int2 outputs 10 mV apart, so every strobe gives y = 1
Vp ps 0 {vdd/2+0.005}
Vn ns 0 {vdd/2-0.005}
Rp ps inp 10k
Rn ns inn 10k
Cp inp 0 0.5p
Cn inn 0 0.5p
Xcmp inp inn phc rst_r y yb vdd vss cmp_sa
Cy y 0 100f
Cyb yb 0 100f
Xld y yd vddd vdd vss ls_dn
Cyd yd 0 20f

.control
set num_threads=1
save v(vdd) v(vddd) v(clkd) v(rstd) v(rst_r) v(phc) v(ph2) v(y) v(yd)
* Without a 2 ns step limit the run stopped with "timestep too small" (reported at clkd)
* at some corners, once in the supply ramp and otherwise just as the comparator decided.
tran 1n 34u 0 2n
let vdd_final = v(vdd)[length(v(vdd))-1]
let vddd_final = v(vddd)[length(v(vddd))-1]
let vh = vdd_final/2
let vl = vddd_final/2
let t0 = 1u
let tclk = 4u
meas tran t_rstr when v(rst_r)=vh fall=1 from=21.1u
meas tran t_y when v(y)=vh rise=1 from=21.1u
meas tran t_yd when v(yd)=vl rise=1 from=21.1u
meas tran y_max_rst max v(y) from=3.1u to=28.9u
let rst_r_release_posedge = (t_rstr - t0)/tclk
let y_first_posedge = (t_y - t0)/tclk
let yd_delay_ns = (t_yd - t0 - 7*tclk)*1e9
echo "rst_r_release_posedge = $&rst_r_release_posedge"
echo "y_first_posedge = $&y_first_posedge"
echo "yd_after_posedge_ns = $&yd_delay_ns"
echo "y_max_before_v = $&y_max_rst"
.endc
.end
