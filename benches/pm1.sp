pm1: first-integrator loop gain in phi1 and phi2 on int1_cds with its phases held, double injection

* int1_cds alone, reached only through its ports, so that the same deck runs on the extracted core.
* The loop is broken between the OTA outputs (oap, oan) and the feedback node (o1p, o1n), which the
* modulator joins outside the cell.
*
* A transient, not .ac: with a phase held, the OTA inputs (vg), n0, the n0 plate of Cint and the Cin
* bottoms touch only capacitors and switch junctions, and no port reaches them, so an .ac operating
* point would leave them where the junction leakages balance, and nothing outside could set or check
* the OTA's input common mode. Here the phases run as in the modulator from reset, in clkgen's edge
* order, so every floating node carries its operating charge. Then one phi2 and the phi1 after it are
* held (phase 2: ph2 ph2e high, ph1 ph1e ph1l low; phase 1 the opposite; rst_r low), and in each a
* multi-tone goes in at the break, first as a differential voltage in series (window 1), then as a
* differential current into o1 (window 2). meas/pm.py takes each tone's ratios by Fourier over whole
* periods and joins the two injections with Tian's formula, T = (Tv Ti - 1)/(Tv + Ti + 2); it fails the
* run if the outputs' common mode or the held differential output is off, or a window is not whole.
*
* Checks run once at tt: on the first cut's stand-in network (5 kohm switches, ideal capacitors, its
* output common mode held by a common-mode-only servo in both runs) this method agreed with .ac within
* 0.25 dB and 0.8 deg at every tone and gave both margins within 0.05 deg; with 8 reset clocks instead
* of 3, or 6 us of settling instead of 2, the margins here moved by under 0.05 deg; a copy that probed vg
* found its common mode within 18 mV of vcm in both held phases, after 3 or 8 reset clocks.
*
* Held state: y = 1 for the transfer after release and y = 0 for the held phi2, both inputs at vcm, so
* the held phi2 returns x1 to about zero and the held phi1 keeps it there.

* clock period, reset clocks, analysis window (one period of the lowest tone)
.param tclk=4u nrst=3 tw=2.5u f0={1/tw}
* a held phase: tset to settle, then the two injections, each ramped in over 0.5 us and settled 0.5 us
.param tset=2u thold={tset + 2.6u + 2*tw}
* rise of the held ph2, of the held ph1, end of the run
.param s2={3025n + (nrst + 1)*tclk}
.param s1={s2 + thold + 55n}
.param tstop={s1 + tset + 2.5u + 2*tw}
* tones: 2 mV differential each in series; current tones of 2 mV into 1 pF
.param vtone=2m cref=1p

* supply ramp: the operating point at full supply fails at the fast corner (offset bench)
Vdd vdd 0 PWL(0 0 0.8u {vdd})

Xdiv q3 vcm q1 vdd 0 vcm_div
Xbias ibias1 ibias2 vdd 0 bias
* the second bias output into a diode like the OTA's input device
XMd ibias2 ibias2 0 0 sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* test mode 01: both inputs at vcm through the testmux's 10 kohm
Rvip vip vcm 10k
Rvin vin vcm 10k

Xint1 vip vin y yb ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm ibias1 oap oan o1p o1n
+ vdd 0 int1_cds

* int2 input load: Cin2 sampled from o1 in phi1, its plates shorted in phi2
XMlp1 o1p ph1 lbp 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlp2 o1p ph1b lbp vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMln1 o1n ph1 lbn 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMln2 o1n ph1b lbn vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMls1 lbp ph2 lbn 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMls2 lbp ph2b lbn vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XClp lbp vcm cap_cmim w=25.8u l=25.8u
XCln lbn vcm cap_cmim w=25.8u l=25.8u

* loop break: v(o1p) - v(oap) = +vtone/2 per unit of sv, the n side the opposite;
* Vbrk* carry the current from the o1 side into the OTA outputs
Ebrkp o1p xbp sv 0 {vtone/2}
Vbrkp xbp oap 0
Ebrkn o1n xbn sv 0 {-vtone/2}
Vbrkn xbn oan 0
* current injection: half into o1p, half out of o1n; Vinj* carry it
Ginjp 0 xip si 0 {3.14159265*f0*cref*vtone}
Vinjp xip o1p 0
Ginjn 0 xin si 0 {-3.14159265*f0*cref*vtone}
Vinjn xin o1n 0

* multi-tone on bins k of f0 from 400 kHz to 40 MHz, spaced about 12 % near the crossings,
* phases chosen for a low crest factor (8.2 times one tone). Current tones grow with k from 4 MHz up
* and are flat below, so that the current into o1 at the lowest tones stands well above the held
* state's slow settling
.func tone(k, p) {sin(2*pi*f0*k*time + p)}
bsv sv 0 v = v(envv)*(
+ tone(1, 6.017) + tone(2, 1.858) + tone(3, 0.725) + tone(4, 6.191) + tone(5, 1.34)
+ + tone(6, 3.183) + tone(7, 2.502) + tone(8, 4.716) + tone(9, 5.345) + tone(10, 1.218)
+ + tone(11, 4.884) + tone(12, 5.008) + tone(13, 4.124) + tone(14, 4.19) + tone(15, 1.414)
+ + tone(17, 5.646) + tone(19, 0.899) + tone(21, 5.661) + tone(24, 2.659) + tone(27, 1.084)
+ + tone(31, 5.196) + tone(35, 3.211) + tone(40, 0.663) + tone(46, 5.565) + tone(53, 0.086)
+ + tone(61, 4.812) + tone(70, 3.924) + tone(81, 2.307) + tone(100, 2.649)
+ )
bsi si 0 v = v(envi)*(
+ 10*tone(1, 6.017) + 10*tone(2, 1.858) + 10*tone(3, 0.725) + 10*tone(4, 6.191) + 10*tone(5, 1.34)
+ + 10*tone(6, 3.183) + 10*tone(7, 2.502) + 10*tone(8, 4.716) + 10*tone(9, 5.345) + 10*tone(10, 1.218)
+ + 11*tone(11, 4.884) + 12*tone(12, 5.008) + 13*tone(13, 4.124) + 14*tone(14, 4.19) + 15*tone(15, 1.414)
+ + 17*tone(17, 5.646) + 19*tone(19, 0.899) + 21*tone(21, 5.661) + 24*tone(24, 2.659) + 27*tone(27, 1.084)
+ + 31*tone(31, 5.196) + 35*tone(35, 3.211) + 40*tone(40, 0.663) + 46*tone(46, 5.565) + 53*tone(53, 0.086)
+ + 61*tone(61, 4.812) + 70*tone(70, 3.924) + 81*tone(81, 2.307) + 100*tone(100, 2.649)
+ )
* envelopes: voltage tones in window 1 of each held phase, current tones in window 2
Venvv envv 0 PWL(0 0 {s2+tset} 0 {s2+tset+0.5u} 1 {s2+tset+1u} 1 {s2+tset+1u+tw} 1 {s2+tset+1.5u+tw} 0
+ {s1+tset} 0 {s1+tset+0.5u} 1 {s1+tset+1u} 1 {s1+tset+1u+tw} 1 {s1+tset+1.5u+tw} 0)
Venvi envi 0 PWL(0 0 {s2+tset+1u+tw} 0 {s2+tset+1.5u+tw} 1 {s2+tset+2u+tw} 1 {s2+tset+2u+2*tw} 1
+ {s2+tset+2.5u+2*tw} 0 {s1+tset+1u+tw} 0 {s1+tset+1.5u+tw} 1 {s1+tset+2u+tw} 1 {s1+tset+2u+2*tw} 1
+ {s1+tset+2.5u+2*tw} 0)
* window markers for meas/pm.py: exactly 1 or 2 inside the windows, whose ends are time points
Vw2 w2 0 PWL(0 0 {s2+tset+1u-1n} 0 {s2+tset+1u} 1 {s2+tset+1u+tw} 1 {s2+tset+1u+tw+1n} 0
+ {s2+tset+2u+tw-1n} 0 {s2+tset+2u+tw} 2 {s2+tset+2u+2*tw} 2 {s2+tset+2u+2*tw+1n} 0)
Vw1 w1 0 PWL(0 0 {s1+tset+1u-1n} 0 {s1+tset+1u} 1 {s1+tset+1u+tw} 1 {s1+tset+1u+tw+1n} 0
+ {s1+tset+2u+tw-1n} 0 {s1+tset+2u+tw} 2 {s1+tset+2u+2*tw} 2 {s1+tset+2u+2*tw+1n} 0)

* clock phases from 1 us, in clkgen's order: the early phases fall 10 ns before ph1, the late phase
* 5 ns after it, and phi2 rises 45 ns after the late phase falls. nrst + 2 regular phi1 and nrst + 1
* regular phi2, then the held phi2 and the held phi1 (second source in series)
Vph1 s_ph1 h_ph1 PULSE(0 {vdd} 1025n 5n 5n 1945n {tclk} {nrst+2})
Vph1h h_ph1 0 PULSE(0 {vdd} {s1} 5n 5n {thold} {2*thold} 1)
Rph1 s_ph1 ph1 300
Vph1b s_ph1b h_ph1b PULSE({vdd} 0 1025n 5n 5n 1945n {tclk} {nrst+2})
Vph1bh h_ph1b 0 PULSE(0 {-vdd} {s1} 5n 5n {thold} {2*thold} 1)
Rph1b s_ph1b ph1b 300
Vph1l s_ph1l h_ph1l PULSE(0 {vdd} 1025n 5n 5n 1950n {tclk} {nrst+2})
Vph1lh h_ph1l 0 PULSE(0 {vdd} {s1} 5n 5n {thold+5n} {2*thold} 1)
Rph1l s_ph1l ph1l 300
Vph1lb s_ph1lb h_ph1lb PULSE({vdd} 0 1025n 5n 5n 1950n {tclk} {nrst+2})
Vph1lbh h_ph1lb 0 PULSE(0 {-vdd} {s1} 5n 5n {thold+5n} {2*thold} 1)
Rph1lb s_ph1lb ph1lb 300
Vph1e s_ph1e h_ph1e PULSE(0 {vdd} 1025n 5n 5n 1935n {tclk} {nrst+2})
Vph1eh h_ph1e 0 PULSE(0 {vdd} {s1} 5n 5n {thold-10n} {2*thold} 1)
Rph1e s_ph1e ph1e 300
Vph1eb s_ph1eb h_ph1eb PULSE({vdd} 0 1025n 5n 5n 1935n {tclk} {nrst+2})
Vph1ebh h_ph1eb 0 PULSE(0 {-vdd} {s1} 5n 5n {thold-10n} {2*thold} 1)
Rph1eb s_ph1eb ph1eb 300
Vph2 s_ph2 h_ph2 PULSE(0 {vdd} 3025n 5n 5n 1945n {tclk} {nrst+1})
Vph2h h_ph2 0 PULSE(0 {vdd} {s2} 5n 5n {thold} {2*thold} 1)
Rph2 s_ph2 ph2 300
Vph2b s_ph2b h_ph2b PULSE({vdd} 0 3025n 5n 5n 1945n {tclk} {nrst+1})
Vph2bh h_ph2b 0 PULSE(0 {-vdd} {s2} 5n 5n {thold} {2*thold} 1)
Rph2b s_ph2b ph2b 300
Vph2e s_ph2e h_ph2e PULSE(0 {vdd} 3025n 5n 5n 1935n {tclk} {nrst+1})
Vph2eh h_ph2e 0 PULSE(0 {vdd} {s2} 5n 5n {thold-10n} {2*thold} 1)
Rph2e s_ph2e ph2e 300
Vph2eb s_ph2eb h_ph2eb PULSE({vdd} 0 3025n 5n 5n 1935n {tclk} {nrst+1})
Vph2ebh h_ph2eb 0 PULSE(0 {-vdd} {s2} 5n 5n {thold-10n} {2*thold} 1)
Rph2eb s_ph2eb ph2eb 300

* reset for nrst clocks, released just before the next phi1
Vrst s_rst 0 PWL(0 {vdd} {1u+nrst*tclk} {vdd} {1u+nrst*tclk+5n} 0)
Rrst s_rst rst_r 300
Vrstb s_rstb 0 PWL(0 0 {1u+nrst*tclk} 0 {1u+nrst*tclk+5n} {vdd})
Rrstb s_rstb rst_rb 300

* decision: 1 for the transfer after release, 0 before and in the held phi2; edges in mid phi1
Vy y_s 0 PULSE(0 {vdd} {2u+nrst*tclk} 5n 5n {tclk-5n} {2*tclk} 1)
Ry y_s y 300
Vyb yb_s 0 PULSE({vdd} 0 {2u+nrst*tclk} 5n 5n {tclk-5n} {2*tclk} 1)
Ryb yb_s yb 300

* 2 ns steps throughout: 12 or more time points a period at 40 MHz, and the same grid for every signal
.tran 2n {tstop} 0 2n

.control
set num_threads=1
* 12 digits: meas/pm.py reads the window ends as exact time points
set numdgt=12
save v(o1p) v(o1n) v(oap) v(oan) v(vcm) v(w1) v(w2) i(vbrkp) i(vbrkn) i(vinjp) i(vinjn)
run
rusage time
let v_drive = v(o1p) - v(o1n)
let v_return = v(oap) - v(oan)
let i_inject = i(vinjp) - i(vinjn)
let i_back = i(vbrkp) - i(vbrkn)
let out_cm_err = (v(oap) + v(oan))/2 - v(vcm)
let t_phi1_win = v(w1)
let t_phi2_win = v(w2)
set wr_singlescale
set wr_vecnames
wrdata loop.txt v_drive v_return i_inject i_back out_cm_err t_phi1_win t_phi2_win
.endc
.end
