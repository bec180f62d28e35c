count: whole tisra_mod with the sequencer in d_cosim, the three test windows from a supply ramp
.include spice/int1_cds.spice
.include spice/int2.spice
.include spice/tisra_mod.spice

* the digital supply is up first; VDD ramps from zero
Vsupply vdd 0 PWL(0 0 10u {vdd})
Vdigital vddd 0 {vddd}

* external input, u = +1/4 through 1 kohm a side; the run ends before the sequencer's normal-mode window
Vinp inp_s 0 PWL(0 0 10u {vdd*0.625})
Vinn inn_s 0 PWL(0 0 10u {vdd*0.375})
Rinp inp_s inp 1k
Rinn inn_s inn 1k

* clock at vddd levels, 5 ns edges, 1 kohm source
Vclk clk_s 0 PULSE(0 {vddd} 20u 5n 5n {2u-5n} 4u)
Rclk clk_s clk 1k

* tester: rst_n released after the supplies, start one clock later than the idle reset
Vrstn rstn_s 0 PWL(0 0 30u 0 30.005u {vddd})
Rrstn rstn_s rstn 1k
Vstart start_s 0 PWL(0 0 58u 0 58.005u {vddd} 62u {vddd} 62.005u 0)
Rstart start_s start 1k

Xdut vdd vddd 0 inp inn clk mod_rst tm0 tm1 yd tisra_mod
Cyd yd 0 20f

* sequencer in Icarus: i = {rst_n, start, y, clk}, o = {mod_rst, tm[1:0], count[7:0], win[1:0], valid, done}
Ain [rstn start yd clk] [rstn_d start_d yd_d clk_d] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}
Aseq [rstn_d start_d yd_d clk_d]
+ [mod_rst_d tm1_d tm0_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d win1_d win0_d valid_d done_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tisra_seq_cosim.vvp"]
Aout [mod_rst_d tm1_d tm0_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d win1_d win0_d valid_d done_d]
+ [mod_rst_s tm1_s tm0_s count7 count6 count5 count4 count3 count2 count1 count0 win1 win0 valid done] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n
Rmod_rst mod_rst_s mod_rst 1k
Rtm1 tm1_s tm1 1k
Rtm0 tm0_s tm0 1k

* trapezoidal, reltol 1e-4 and 20 ns steps at most: looser settings stopped with 'timestep too small'
.option reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(clk) v(vddd) v(mod_rst) v(yd) v(valid) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(win1) v(win0) v(done) i(vsupply)
tran 50n 1.725m 0 20n
set wr_singlescale
set wr_vecnames
wrdata count.txt v(clk) v(vddd) v(mod_rst) v(yd) v(valid) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(win1) v(win0) v(done) i(vsupply)
.endc
.end
