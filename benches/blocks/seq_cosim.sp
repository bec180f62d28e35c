tisra_seq in d_cosim: four test windows on a known y pattern
* cells:
* The sequencer is bridged at the corner's vddd (threshold vddd/2, 5 ns edges, 1 kohm).
* Posedge n of clk is at 1 us + n * 4 us. rst_n rises after posedge 0, the start pulse
* covers posedge 10, so the windows release the modulator at posedges 18, 156, 294
* and 432 and present their counts at 148, 286, 424 and 562. The y pattern sampled at
* posedge n is ((7919 n) mod 11) < 5, changing 0.5 us after posedge n-1; counted
* over posedges k+3 .. k+130 it gives 57, 60, 56 and 60.

Vclk clks 0 PULSE(0 {vddd} 1u 5n 5n 1.995u 4u)
Rclk clks clk 1k
Vrst rsts 0 PWL(0 0 3u 0 3.005u {vddd})
Rrst rsts rst_n 1k
Vstart starts 0 PWL(0 0 40.5u 0 40.505u {vddd} 44.5u {vddd} 44.505u 0)
Rstart starts start 1k
Vy ys 0 PWL(
+ 0 {vddd} 1.5u {vddd} 1.505u 0 25.5u 0 25.505u {vddd} 45.5u {vddd} 45.505u 0 69.5u 0 69.505u {vddd} 89.5u {vddd} 89.505u 0
+ 113.5u 0 113.505u {vddd} 133.5u {vddd} 133.505u 0 157.5u 0 157.505u {vddd} 177.5u {vddd} 177.505u 0 201.5u 0 201.505u {vddd} 221.5u {vddd} 221.505u 0
+ 245.5u 0 245.505u {vddd} 265.5u {vddd} 265.505u 0 289.5u 0 289.505u {vddd} 309.5u {vddd} 309.505u 0 333.5u 0 333.505u {vddd} 353.5u {vddd} 353.505u 0
+ 377.5u 0 377.505u {vddd} 397.5u {vddd} 397.505u 0 421.5u 0 421.505u {vddd} 441.5u {vddd} 441.505u 0 465.5u 0 465.505u {vddd} 485.5u {vddd} 485.505u 0
+ 509.5u 0 509.505u {vddd} 529.5u {vddd} 529.505u 0 553.5u 0 553.505u {vddd} 573.5u {vddd} 573.505u 0 597.5u 0 597.505u {vddd} 617.5u {vddd} 617.505u 0
+ 641.5u 0 641.505u {vddd} 661.5u {vddd} 661.505u 0 685.5u 0 685.505u {vddd} 705.5u {vddd} 705.505u 0 729.5u 0 729.505u {vddd} 749.5u {vddd} 749.505u 0
+ 773.5u 0 773.505u {vddd} 793.5u {vddd} 793.505u 0 817.5u 0 817.505u {vddd} 837.5u {vddd} 837.505u 0 861.5u 0 861.505u {vddd} 881.5u {vddd} 881.505u 0
+ 905.5u 0 905.505u {vddd} 925.5u {vddd} 925.505u 0 949.5u 0 949.505u {vddd} 969.5u {vddd} 969.505u 0 993.5u 0 993.505u {vddd} 1013.5u {vddd} 1013.5u 0
+ 1037.5u 0 1037.505u {vddd} 1057.5u {vddd} 1057.505u 0 1081.5u 0 1081.505u {vddd} 1101.5u {vddd} 1101.505u 0 1125.5u 0 1125.505u {vddd} 1145.5u {vddd} 1145.505u 0
+ 1169.5u 0 1169.505u {vddd} 1189.5u {vddd} 1189.505u 0 1213.5u 0 1213.505u {vddd} 1233.5u {vddd} 1233.505u 0 1257.5u 0 1257.505u {vddd} 1277.5u {vddd} 1277.505u 0
+ 1301.5u 0 1301.505u {vddd} 1321.5u {vddd} 1321.505u 0 1345.5u 0 1345.505u {vddd} 1365.5u {vddd} 1365.505u 0 1389.5u 0 1389.505u {vddd} 1409.5u {vddd} 1409.505u 0
+ 1433.5u 0 1433.505u {vddd} 1453.5u {vddd} 1453.505u 0 1477.5u 0 1477.505u {vddd} 1497.5u {vddd} 1497.505u 0 1521.5u 0 1521.505u {vddd} 1541.5u {vddd} 1541.505u 0
+ 1565.5u 0 1565.505u {vddd} 1585.5u {vddd} 1585.505u 0 1609.5u 0 1609.505u {vddd} 1629.5u {vddd} 1629.505u 0 1653.5u 0 1653.505u {vddd} 1673.5u {vddd} 1673.505u 0
+ 1697.5u 0 1697.505u {vddd} 1717.5u {vddd} 1717.505u 0 1741.5u 0 1741.505u {vddd} 1761.5u {vddd} 1761.505u 0 1785.5u 0 1785.505u {vddd} 1805.5u {vddd} 1805.505u 0
+ 1829.5u 0 1829.505u {vddd} 1849.5u {vddd} 1849.505u 0 1873.5u 0 1873.505u {vddd} 1893.5u {vddd} 1893.505u 0 1917.5u 0 1917.505u {vddd} 1937.5u {vddd} 1937.505u 0
+ 1961.5u 0 1961.505u {vddd} 1981.5u {vddd} 1981.505u 0 2005.5u 0 2005.505u {vddd} 2025.5u {vddd} 2025.505u 0 2049.5u 0 2049.505u {vddd} 2069.5u {vddd} 2069.505u 0
+ 2093.5u 0 2093.505u {vddd} 2113.5u {vddd} 2113.505u 0 2137.5u 0 2137.505u {vddd} 2157.5u {vddd} 2157.505u 0 2181.5u 0 2181.505u {vddd} 2201.5u {vddd} 2201.505u 0
+ 2225.5u 0 2225.505u {vddd} 2245.5u {vddd} 2245.505u 0
+ )
Ry ys y 1k

* sequencer
* first window 0: the production sequence
Vfirst first 0 0
aadc [rst_n start first first y clk] [rst_nd start_d first1_d first0_d y_d clk_d] seq_adc
.model seq_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
aseq [rst_nd start_d first1_d first0_d y_d clk_d]
+ [mod_rst_d tm1_d tm0_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ win1_d win0_d valid_d done_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tisra_seq_cosim.vvp"]
adac [mod_rst_d tm1_d tm0_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ win1_d win0_d valid_d done_d]
+ [mod_rst_o tm1_o tm0_o count7_o count6_o count5_o count4_o count3_o count2_o count1_o count0_o
+ win1_o win0_o valid_o done_o] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n
Rmod mod_rst_o mod_rst 1k
Rtm1 tm1_o tm1 1k
Rtm0 tm0_o tm0 1k
Rc7 count7_o count7 1k
Rc6 count6_o count6 1k
Rc5 count5_o count5 1k
Rc4 count4_o count4 1k
Rc3 count3_o count3 1k
Rc2 count2_o count2 1k
Rc1 count1_o count1 1k
Rc0 count0_o count0 1k
Rw1 win1_o win1 1k
Rw0 win0_o win0 1k
Rvalid valid_o valid 1k
Rdone done_o done 1k
* tester input and wire on each output
Cmod mod_rst 0 50f
Ctm1 tm1 0 50f
Ctm0 tm0 0 50f
Cc7 count7 0 50f
Cc6 count6 0 50f
Cc5 count5 0 50f
Cc4 count4 0 50f
Cc3 count3 0 50f
Cc2 count2 0 50f
Cc1 count1 0 50f
Cc0 count0 0 50f
Cw1 win1 0 50f
Cw0 win0 0 50f
Cvalid valid 0 50f
Cdone done 0 50f

.control
set num_threads=1
tran 10n 2.27m 0 20n
let vh = vecmax(v(clk))/2
let t0 = 1u
let tclk = 4u

* initial release, then the release and the result of each window
meas tran mod_rst_start find v(mod_rst) at=0.5u
echo "mod_rst_start_v = $&mod_rst_start"
meas tran t_rel when v(mod_rst)=vh fall=1
let k_init = (t_rel - t0)/tclk
echo "release_posedge_init = $&k_init"
meas tran done_mid find v(done) when v(valid)=vh fall=2
echo "done_during_v = $&done_mid"

meas tran t_rel0 when v(mod_rst)=vh fall=2
meas tran t_val0 when v(valid)=vh rise=1
meas tran t_vend0 when v(valid)=vh fall=1
meas tran tm1_0 find v(tm1) when v(mod_rst)=vh fall=2
meas tran tm0_0 find v(tm0) when v(mod_rst)=vh fall=2
meas tran c0_0 find v(count0) when v(valid)=vh fall=1
meas tran c1_0 find v(count1) when v(valid)=vh fall=1
meas tran c2_0 find v(count2) when v(valid)=vh fall=1
meas tran c3_0 find v(count3) when v(valid)=vh fall=1
meas tran c4_0 find v(count4) when v(valid)=vh fall=1
meas tran c5_0 find v(count5) when v(valid)=vh fall=1
meas tran c6_0 find v(count6) when v(valid)=vh fall=1
meas tran c7_0 find v(count7) when v(valid)=vh fall=1
meas tran w1_0 find v(win1) when v(valid)=vh fall=1
meas tran w0_0 find v(win0) when v(valid)=vh fall=1
let count_w0 = 1*(c0_0 gt vh) + 2*(c1_0 gt vh) + 4*(c2_0 gt vh) + 8*(c3_0 gt vh) + 16*(c4_0 gt vh) + 32*(c5_0 gt vh) + 64*(c6_0 gt vh) + 128*(c7_0 gt vh)
let win_w0 = 2*(w1_0 gt vh) + (w0_0 gt vh)
let tm_w0 = 2*(tm1_0 gt vh) + (tm0_0 gt vh)
let release_w0 = (t_rel0 - t0)/tclk
let valid_w0 = (t_val0 - t0)/tclk
let valid_clocks_w0 = (t_vend0 - t_val0)/tclk
let count_err_w0 = count_w0 - 57
echo "count_w0 = $&count_w0"
echo "win_w0 = $&win_w0"
echo "tm_w0 = $&tm_w0"
echo "release_posedge_w0 = $&release_w0"
echo "valid_posedge_w0 = $&valid_w0"
echo "valid_clocks_w0 = $&valid_clocks_w0"
echo "count_err_w0 = $&count_err_w0"

meas tran t_rel1 when v(mod_rst)=vh fall=3
meas tran t_val1 when v(valid)=vh rise=2
meas tran t_vend1 when v(valid)=vh fall=2
meas tran tm1_1 find v(tm1) when v(mod_rst)=vh fall=3
meas tran tm0_1 find v(tm0) when v(mod_rst)=vh fall=3
meas tran c0_1 find v(count0) when v(valid)=vh fall=2
meas tran c1_1 find v(count1) when v(valid)=vh fall=2
meas tran c2_1 find v(count2) when v(valid)=vh fall=2
meas tran c3_1 find v(count3) when v(valid)=vh fall=2
meas tran c4_1 find v(count4) when v(valid)=vh fall=2
meas tran c5_1 find v(count5) when v(valid)=vh fall=2
meas tran c6_1 find v(count6) when v(valid)=vh fall=2
meas tran c7_1 find v(count7) when v(valid)=vh fall=2
meas tran w1_1 find v(win1) when v(valid)=vh fall=2
meas tran w0_1 find v(win0) when v(valid)=vh fall=2
let count_w1 = 1*(c0_1 gt vh) + 2*(c1_1 gt vh) + 4*(c2_1 gt vh) + 8*(c3_1 gt vh) + 16*(c4_1 gt vh) + 32*(c5_1 gt vh) + 64*(c6_1 gt vh) + 128*(c7_1 gt vh)
let win_w1 = 2*(w1_1 gt vh) + (w0_1 gt vh)
let tm_w1 = 2*(tm1_1 gt vh) + (tm0_1 gt vh)
let release_w1 = (t_rel1 - t0)/tclk
let valid_w1 = (t_val1 - t0)/tclk
let valid_clocks_w1 = (t_vend1 - t_val1)/tclk
let count_err_w1 = count_w1 - 60
echo "count_w1 = $&count_w1"
echo "win_w1 = $&win_w1"
echo "tm_w1 = $&tm_w1"
echo "release_posedge_w1 = $&release_w1"
echo "valid_posedge_w1 = $&valid_w1"
echo "valid_clocks_w1 = $&valid_clocks_w1"
echo "count_err_w1 = $&count_err_w1"

meas tran t_rel2 when v(mod_rst)=vh fall=4
meas tran t_val2 when v(valid)=vh rise=3
meas tran t_vend2 when v(valid)=vh fall=3
meas tran tm1_2 find v(tm1) when v(mod_rst)=vh fall=4
meas tran tm0_2 find v(tm0) when v(mod_rst)=vh fall=4
meas tran c0_2 find v(count0) when v(valid)=vh fall=3
meas tran c1_2 find v(count1) when v(valid)=vh fall=3
meas tran c2_2 find v(count2) when v(valid)=vh fall=3
meas tran c3_2 find v(count3) when v(valid)=vh fall=3
meas tran c4_2 find v(count4) when v(valid)=vh fall=3
meas tran c5_2 find v(count5) when v(valid)=vh fall=3
meas tran c6_2 find v(count6) when v(valid)=vh fall=3
meas tran c7_2 find v(count7) when v(valid)=vh fall=3
meas tran w1_2 find v(win1) when v(valid)=vh fall=3
meas tran w0_2 find v(win0) when v(valid)=vh fall=3
let count_w2 = 1*(c0_2 gt vh) + 2*(c1_2 gt vh) + 4*(c2_2 gt vh) + 8*(c3_2 gt vh) + 16*(c4_2 gt vh) + 32*(c5_2 gt vh) + 64*(c6_2 gt vh) + 128*(c7_2 gt vh)
let win_w2 = 2*(w1_2 gt vh) + (w0_2 gt vh)
let tm_w2 = 2*(tm1_2 gt vh) + (tm0_2 gt vh)
let release_w2 = (t_rel2 - t0)/tclk
let valid_w2 = (t_val2 - t0)/tclk
let valid_clocks_w2 = (t_vend2 - t_val2)/tclk
let count_err_w2 = count_w2 - 56
echo "count_w2 = $&count_w2"
echo "win_w2 = $&win_w2"
echo "tm_w2 = $&tm_w2"
echo "release_posedge_w2 = $&release_w2"
echo "valid_posedge_w2 = $&valid_w2"
echo "valid_clocks_w2 = $&valid_clocks_w2"
echo "count_err_w2 = $&count_err_w2"

meas tran t_rel3 when v(mod_rst)=vh fall=5
meas tran t_val3 when v(valid)=vh rise=4
meas tran t_vend3 when v(valid)=vh fall=4
meas tran tm1_3 find v(tm1) when v(mod_rst)=vh fall=5
meas tran tm0_3 find v(tm0) when v(mod_rst)=vh fall=5
meas tran c0_3 find v(count0) when v(valid)=vh fall=4
meas tran c1_3 find v(count1) when v(valid)=vh fall=4
meas tran c2_3 find v(count2) when v(valid)=vh fall=4
meas tran c3_3 find v(count3) when v(valid)=vh fall=4
meas tran c4_3 find v(count4) when v(valid)=vh fall=4
meas tran c5_3 find v(count5) when v(valid)=vh fall=4
meas tran c6_3 find v(count6) when v(valid)=vh fall=4
meas tran c7_3 find v(count7) when v(valid)=vh fall=4
meas tran w1_3 find v(win1) when v(valid)=vh fall=4
meas tran w0_3 find v(win0) when v(valid)=vh fall=4
let count_w3 = 1*(c0_3 gt vh) + 2*(c1_3 gt vh) + 4*(c2_3 gt vh) + 8*(c3_3 gt vh) + 16*(c4_3 gt vh) + 32*(c5_3 gt vh) + 64*(c6_3 gt vh) + 128*(c7_3 gt vh)
let win_w3 = 2*(w1_3 gt vh) + (w0_3 gt vh)
let tm_w3 = 2*(tm1_3 gt vh) + (tm0_3 gt vh)
let release_w3 = (t_rel3 - t0)/tclk
let valid_w3 = (t_val3 - t0)/tclk
let valid_clocks_w3 = (t_vend3 - t_val3)/tclk
let count_err_w3 = count_w3 - 60
echo "count_w3 = $&count_w3"
echo "win_w3 = $&win_w3"
echo "tm_w3 = $&tm_w3"
echo "release_posedge_w3 = $&release_w3"
echo "valid_posedge_w3 = $&valid_w3"
echo "valid_clocks_w3 = $&valid_clocks_w3"
echo "count_err_w3 = $&count_err_w3"

meas tran done_end find v(done) at=2.268m
meas tran mod_rst_end find v(mod_rst) at=2.268m
meas tran tm1_end find v(tm1) at=2.268m
meas tran tm0_end find v(tm0) at=2.268m
echo "done_end_v = $&done_end"
echo "mod_rst_end_v = $&mod_rst_end"
echo "tm1_end_v = $&tm1_end"
echo "tm0_end_v = $&tm0_end"
.endc
.end
