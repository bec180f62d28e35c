clkgen: phases, early lead, late lag, non-overlap, reset retiming and supply current
* cells: clkgen
* post: python3 -m meas.rails clkgen.raw --start 28e-6

* the count bench's integration settings, so that a stop shows here first
.options reltol=1e-4
* supply ramp, so the latches start from a defined state
Vdd vdd 0 PWL(0 0 0.5u {vdd})
Vss vss 0 0

* clk from ls_up at VDD levels, rst from the sequencer a little after clk rising
Vclk clks 0 PULSE(0 {vdd} 1u 5n 5n 1.995u 4u)
Rclk clks clk 1k
* rst follows the supply up, so that no pin is driven above VDD
Vrst rsts 0 PWL(0 0 0.5u {vdd} 17.05u {vdd} 17.055u 0 33.05u 0 33.055u {vdd})
Rrst rsts rst 1k

Xdut clk rst ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb phc rst_r rst_rb vdd vss clkgen

* switch gates and wire, every phase
C1 ph1 0 450f
C2 ph1b 0 450f
C3 ph1e 0 450f
C4 ph1eb 0 450f
C5 ph2 0 450f
C6 ph2b 0 450f
C7 ph2e 0 450f
C8 ph2eb 0 450f
C9 rst_r 0 450f
C12 ph1l 0 450f
C13 ph1lb 0 450f
C10 rst_rb 0 450f
* StrongARM clock gates
C11 phc 0 30f

.control
set num_threads=1
* every node, for the rail excursions of meas/rails.py (two periods from 28 us)
save all
tran 50n 36u 0 20n
rusage all
let vdd_final = v(vdd)[length(v(vdd))-1]
let vh = vdd_final/2
let vl = vdd_final*0.1
let vt = vdd_final*0.9

* one period from clk rising at 29 us; phc is timed from ph2 at 10 %
meas tran t_clkr when v(clk)=vh rise=1 from=28.9u
meas tran t_ph2f when v(ph2)=vh fall=1 from=28.9u
meas tran t_ph2f10 when v(ph2)=vl fall=1 from=28.9u
meas tran t_ph1er when v(ph1e)=vh rise=1 from=28.9u
meas tran t_ph1r when v(ph1)=vh rise=1 from=28.9u
meas tran t_phcr when v(phc)=vh rise=1 from=28.9u
meas tran t_clkf when v(clk)=vh fall=1 from=30.9u
meas tran t_ph1ef when v(ph1e)=vh fall=1 from=30.9u
meas tran t_ph1f when v(ph1)=vh fall=1 from=30.9u
meas tran t_ph1lf when v(ph1l)=vh fall=1 from=30.9u
meas tran t_ph1lbr when v(ph1lb)=vh rise=1 from=30.9u
meas tran t_ph1loff when v(ph1l)=vl fall=1 from=30.9u
meas tran t_ph1br when v(ph1b)=vh rise=1 from=30.9u
meas tran t_ph2er when v(ph2e)=vh rise=1 from=30.9u
meas tran t_ph2r when v(ph2)=vh rise=1 from=30.9u
meas tran t_phcf when v(phc)=vh fall=1 from=30.9u
meas tran t_ph2ef when v(ph2e)=vh fall=1 from=32.9u
meas tran t_ph2f2 when v(ph2)=vh fall=1 from=32.9u
meas tran t_ph1r2 when v(ph1)=vh rise=1 from=32.9u

* gaps with both switches off (below 10 %)
meas tran t_ph1off when v(ph1)=vl fall=1 from=30.9u
meas tran t_ph2on when v(ph2)=vl rise=1 from=30.9u
meas tran t_ph2off when v(ph2)=vl fall=1 from=32.9u
meas tran t_ph1on when v(ph1)=vl rise=1 from=32.9u

* edges, 10 to 90 %
meas tran tr_ph1 trig v(ph1) val=vl rise=1 td=28.9u targ v(ph1) val=vt rise=1 td=28.9u
meas tran tf_ph1 trig v(ph1) val=vt fall=1 td=30.9u targ v(ph1) val=vl fall=1 td=30.9u
meas tran tr_ph1b trig v(ph1b) val=vl rise=1 td=30.9u targ v(ph1b) val=vt rise=1 td=30.9u
meas tran tf_ph1b trig v(ph1b) val=vt fall=1 td=28.9u targ v(ph1b) val=vl fall=1 td=28.9u
meas tran tr_ph2e trig v(ph2e) val=vl rise=1 td=30.9u targ v(ph2e) val=vt rise=1 td=30.9u
meas tran tf_ph2e trig v(ph2e) val=vt fall=1 td=32.9u targ v(ph2e) val=vl fall=1 td=32.9u

* rst falls after clk rising 17 us, so rst_r must fall as phase 1 begins at 21 us
* rst rises after clk rising 33 us, so rst_r must rise at clk falling 35 us
meas tran t_ph1_21 when v(ph1)=vh rise=1 from=20.9u
meas tran t_rstr_f when v(rst_r)=vh fall=1 from=17.1u
meas tran t_rstrb_r when v(rst_rb)=vh rise=1 from=17.1u
meas tran t_clk35 when v(clk)=vh fall=1 from=34.9u
meas tran t_rstr_r when v(rst_r)=vh rise=1 from=33.1u

* first strobe after release ends the transfer before clk rising 25 us
meas tran t_clk25 when v(clk)=vh rise=1 from=24.9u
meas tran t_phc1 when v(phc)=vh rise=1 from=17.1u
meas tran phc_max_rst max v(phc) from=3.1u to=24.9u
meas tran phc_max_end max v(phc) from=35.2u to=36u

* supply current over two periods
meas tran idd avg i(vdd) from=25u to=33u

let gap12_ns = (t_ph2r - t_ph1lf)*1e9
let gap21_ns = (t_ph1r2 - t_ph2f2)*1e9
let off12_ns = (t_ph2on - t_ph1loff)*1e9
let off21_ns = (t_ph1on - t_ph2off)*1e9
let lead1_ns = (t_ph1f - t_ph1ef)*1e9
let lag1_ns = (t_ph1lf - t_ph1f)*1e9
let ph1lb_skew_ns = (t_ph1lbr - t_ph1lf)*1e9
let lead2_ns = (t_ph2f2 - t_ph2ef)*1e9
let rise1_skew_ns = (t_ph1r - t_ph1er)*1e9
let rise2_skew_ns = (t_ph2r - t_ph2er)*1e9
let ph1b_skew_ns = (t_ph1br - t_ph1f)*1e9
let clk_to_ph1_ns = (t_ph1r - t_clkr)*1e9
let clk_to_ph2_ns = (t_ph2r - t_clkf)*1e9
let phc_rise_after_ph2_ns = (t_phcr - t_ph2f10)*1e9
let phc_fall_after_ph2_ns = (t_phcf - t_ph2r)*1e9
let rstr_fall_ns = (t_rstr_f - t_ph1_21)*1e9
let rstrb_skew_ns = (t_rstrb_r - t_rstr_f)*1e9
let rstr_rise_ns = (t_rstr_r - t_clk35)*1e9
let phc_first_ns = (t_phc1 - t_clk25)*1e9
let edge_max_ns = 1e9*max(max(max(tr_ph1, tf_ph1), max(tr_ph1b, tf_ph1b)), max(tr_ph2e, tf_ph2e))
let idd_ua = -idd*1e6
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "off12_ns = $&off12_ns"
echo "off21_ns = $&off21_ns"
echo "lead1_ns = $&lead1_ns"
echo "lag1_ns = $&lag1_ns"
echo "ph1lb_skew_ns = $&ph1lb_skew_ns"
echo "lead2_ns = $&lead2_ns"
echo "rise1_skew_ns = $&rise1_skew_ns"
echo "rise2_skew_ns = $&rise2_skew_ns"
echo "ph1b_skew_ns = $&ph1b_skew_ns"
echo "clk_to_ph1_ns = $&clk_to_ph1_ns"
echo "clk_to_ph2_ns = $&clk_to_ph2_ns"
echo "phc_rise_after_ph2_ns = $&phc_rise_after_ph2_ns"
echo "phc_fall_after_ph2_ns = $&phc_fall_after_ph2_ns"
echo "rstr_fall_after_ph1_ns = $&rstr_fall_ns"
echo "rstrb_skew_ns = $&rstrb_skew_ns"
echo "rstr_rise_after_clk_ns = $&rstr_rise_ns"
echo "phc_first_after_clk_ns = $&phc_first_ns"
echo "phc_max_in_reset_v = $&phc_max_rst"
echo "phc_max_after_reset_v = $&phc_max_end"
echo "edge_max_ns = $&edge_max_ns"
echo "idd_ua = $&idd_ua"
set wr_singlescale
set wr_vecnames
wrdata clkgen_waves.txt v(clk) v(rst) v(ph1) v(ph1e) v(ph1l) v(ph2) v(ph2e) v(phc) v(rst_r)
set filetype=binary
write clkgen.raw
.endc
.end
