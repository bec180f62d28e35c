count: whole tisra_mod with the sequencer in d_cosim, one window a run from a supply ramp
* {window} selects the window: 0, 1 and 2 are the test-mode inputs u = 0, +1/2, -1/2;
* 3 is normal mode with the external input u = +1/4 below. The sequencer's first-window
* input makes start begin at that window, so a run holds the idle reset, one window reset
* and one count: release at posedge 16, counted 19..146, valid after posedge 146, and the
* run ends after posedge 148, where meas/count.py reads it.
.include spice/int2.spice
.include spice/tisra_mod.spice

.param win = {window}

* the digital supply is up first; VDD ramps from zero
Vsupply vdd 0 PWL(0 0 10u {vdd})
Vdigital vddd 0 {vddd}

* external input, u = +1/4 (differential VDD/4 about VDD/2) through 1 kohm a side
Vinp inp_s 0 PWL(0 0 10u {vdd*0.625})
Vinn inn_s 0 PWL(0 0 10u {vdd*0.375})
Rinp inp_s inp 1k
Rinn inn_s inn 1k

* clock at vddd levels, posedge k at 2 us + k * 4 us, 5 ns edges, 1 kohm source
Vclk clk_s 0 PULSE(0 {vddd} 2u 5n 5n {2u-5n} 4u)
Rclk clk_s clk 1k

* tester: rst_n released before posedge 0; start covers posedges 1 and 2 and is kept
* until the idle reset ends at posedge 8; first = {window}
Vrstn rstn_s 0 PWL(0 0 1u 0 1.005u {vddd})
Rrstn rstn_s rstn 1k
Vstart start_s 0 PWL(0 0 3u 0 3.005u {vddd} 11u {vddd} 11.005u 0)
Rstart start_s start 1k
Vfirst1 first1_s 0 {vddd*floor(win/2)}
Rfirst1 first1_s first1 1k
Vfirst0 first0_s 0 {vddd*(win-2*floor(win/2))}
Rfirst0 first0_s first0 1k
* the window asked for, read back by meas/count.py
Vwsel wsel 0 {win}

* step limit in the supply ramp only: a source on its own resistor with a corner every
* 20 ns until 12 us, so that the latches and the level shifters, which resolve slowly
* in subthreshold at low VDD, are followed (trapezoidal runs without it stopped there)
Vbrk brk 0 PULSE(0 1 0 20n 20n 20n 80n 150)
Rbrk brk 0 1k

Xdut vdd vddd 0 inp inn clk mod_rst tm0 tm1 yd tisra_mod
Cyd yd 0 20f

* sequencer in Icarus: i = {rst_n, start, first[1:0], y, clk},
* o = {mod_rst, tm[1:0], count[7:0], win[1:0], valid, done}
Ain [rstn start first1 first0 yd clk] [rstn_d start_d first1_d first0_d yd_d clk_d] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}
Aseq [rstn_d start_d first1_d first0_d yd_d clk_d]
+ [mod_rst_d tm1_d tm0_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d win1_d win0_d valid_d done_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tisra_seq_cosim.vvp"]
Aout [mod_rst_d tm1_d tm0_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d win1_d win0_d valid_d done_d]
+ [mod_rst_s tm1_s tm0_s count7 count6 count5 count4 count3 count2 count1 count0 win1 win0 valid done] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n
Rmod_rst mod_rst_s mod_rst 1k
Rtm1 tm1_s tm1 1k
Rtm0 tm0_s tm0 1k

* Gear (BDF2), reltol 1e-3, and the trtol of 1 that ngspice sets for XSPICE devices, with
* an 18 ns step limit. Without a limit ngspice steps 200 ns (the output step) through
* each quiet half period and then fails at a clock edge with 'timestep too small' (126 us,
* posedge 31, at every corner); with the limit every window runs to its end
* (docs/failures.md). The limit costs about 1400 time points a clock.
.option method=gear reltol=1e-3 rshunt=1e12
.control
set num_threads=1
save v(clk) v(vddd) v(mod_rst) v(yd) v(valid) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(win1) v(win0) v(wsel) i(vsupply)
tran 200n 595u 0 18n
rusage all
set wr_singlescale
set wr_vecnames
wrdata count.txt v(clk) v(vddd) v(mod_rst) v(yd) v(valid) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(win1) v(win0) v(wsel) i(vsupply)
.endc
.end
