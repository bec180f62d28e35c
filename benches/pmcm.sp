pmcm: common-mode loop gain of both OTAs in phi1 and phi2, injection at the CMFB output

* The CM loop closes inside ota_fc, so the OTA is built here from its own two halves,
* ota_fc_core and ota_fc_cmfb (exactly what ota_fc instantiates), with the loop broken
* on cmc, a gate node. The differential loop stays closed through each integrator's loads.
* 5 kohm for every closed switch; 1 Tohm beside the capacitors whose nodes float at DC

* phi2 half: out -> Cint1 -> n0 -> Ccds -> vg; Cin1 to the shorted bottoms, Cfb1 to the DAC rail
.subckt pm1_phi2 out vg sh rail vdd vss
rint n0 ni 5k
cint out ni 5p
rintdc out ni 1e12
rcds n0 nc 5k
ccds vg nc 2p
rcdsdc vg nc 1e12
cin n0 nci 1p
rin nci sh 5k
cfb n0 nfi 1p
rfb nfi rail 5k
rh3 out h3 5k
ch3 h3 vdd 0.5p
rh4 out h4 5k
ch4 h4 vss 0.5p
* stray and wire load estimate
cvg vg vss 50f
cn0 n0 vss 50f
cout out vss 100f
.ends pm1_phi2

* phi1 half: Chold3 || Chold4 from out to vg, Ccds from vg to vcm, Cint1 hangs from out, int2 samples
.subckt pm1_phi1 out vg vcm vdd vss
rh3 out h3 5k
ch3 h3 vg 0.5p
rh4 out h4 5k
ch4 h4 vg 0.5p
rholddc out vg 1e12
ccds vg nc 2p
rcds nc vcm 5k
cint out ni 5p
cni ni vss 20f
rintdc out ni 1e12
rin2 out n2 5k
cin2 n2 vcm 1p
* stray and wire load estimate
cvg vg vss 50f
cout out vss 100f
.ends pm1_phi1

* phi2 half: Cint2 from out to vg, Cin2 and Cfb2 on vg
.subckt pm2_phi2 out vg vcm rail vss
cint out vg 1.6p
rintdc out vg 1e12
rin vg ni 5k
cin ni nib 1p
rinb nib vcm 5k
rfb vg nf 5k
cfb nf nfb 0.4p
rfbb nfb rail 5k
ccmp out vss 20f
* stray and wire load estimate
cvg vg vss 50f
cout out vss 100f
.ends pm2_phi2

* phi1 half: Cint2 holds; only strays on vg, the comparator on out
.subckt pm2_phi1 out vg vss
cint out vg 1.6p
rintdc out vg 1e12
ccmp out vss 20f
* stray and wire load estimate
cvg vg vss 50f
cout out vss 100f
.ends pm2_phi1

.include $ROOT/spice/ota_fc.spice

* the bias loops need a hint and more than 100 Newton steps for the operating point at fast
.option itl1=500
.nodeset v(xb1.nb)=0.6 v(xb1.pb)={vdd-0.8} v(xb2.nb)=0.6 v(xb2.pb)={vdd-0.8} v(xb3.nb)=0.6 v(xb3.pb)={vdd-0.8} v(xb4.nb)=0.6 v(xb4.pb)={vdd-0.8}

vdd vdd 0 {vdd}

* DC only: lca/lcb hold the output common mode at vcm for the operating point

* case 1
xb1 ib1 id1 vdd 0 bias
xd1 id1 id1 0 0 sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vcm1s vcm1s 0 {vdd/2}
rcm1 vcm1s vcm1 50k
ccm1 vcm1 0 20p
vh1 p1h 0 {vdd}
vl1 p1l 0 0
xcore1 ip1 in1 op1 on1 cb1 ib1 vdd 0 ota_fc_core
xcmfb1 op1 on1 ca1 ib1 vcm1 p1h p1l p1l p1h vdd 0 ota_fc_cmfb
xna1 op1 in1 vcm1 vdd 0 pm1_phi1
xnb1 on1 ip1 vcm1 vdd 0 pm1_phi1
vj1 cb1 ca1 dc 0 ac 1
ij1 0 cb1 dc 0 ac 0
lca1 op1 vcm1 1e9
lcb1 on1 vcm1 1e9

* case 2
xb2 ib2 id2 vdd 0 bias
xd2 id2 id2 0 0 sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vcm2s vcm2s 0 {vdd/2}
rcm2 vcm2s vcm2 50k
ccm2 vcm2 0 20p
vh2 p2h 0 {vdd}
vl2 p2l 0 0
xcore2 ip2 in2 op2 on2 cb2 ib2 vdd 0 ota_fc_core
xcmfb2 op2 on2 ca2 ib2 vcm2 p2l p2h p2h p2l vdd 0 ota_fc_cmfb
xna2 op2 in2 sh2 vdd vdd 0 pm1_phi2
xnb2 on2 ip2 sh2 0 vdd 0 pm1_phi2
rsh2 sh2 vcm2 1e12
vj2 cb2 ca2 dc 0 ac 1
ij2 0 cb2 dc 0 ac 0
lca2 op2 vcm2 1e9
lcb2 on2 vcm2 1e9

* case 3
xb3 id3 ib3 vdd 0 bias
xd3 id3 id3 0 0 sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vcm3s vcm3s 0 {vdd/2}
rcm3 vcm3s vcm3 50k
ccm3 vcm3 0 20p
vh3 p3h 0 {vdd}
vl3 p3l 0 0
xcore3 ip3 in3 op3 on3 cb3 ib3 vdd 0 ota_fc_core
xcmfb3 op3 on3 ca3 ib3 vcm3 p3h p3l p3l p3h vdd 0 ota_fc_cmfb
xna3 op3 in3 0 pm2_phi1
xnb3 on3 ip3 0 pm2_phi1
vj3 cb3 ca3 dc 0 ac 1
ij3 0 cb3 dc 0 ac 0
lca3 op3 vcm3 1e9
lcb3 on3 vcm3 1e9

* case 4
xb4 id4 ib4 vdd 0 bias
xd4 id4 id4 0 0 sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vcm4s vcm4s 0 {vdd/2}
rcm4 vcm4s vcm4 50k
ccm4 vcm4 0 20p
vh4 p4h 0 {vdd}
vl4 p4l 0 0
xcore4 ip4 in4 op4 on4 cb4 ib4 vdd 0 ota_fc_core
xcmfb4 op4 on4 ca4 ib4 vcm4 p4l p4h p4h p4l vdd 0 ota_fc_cmfb
xna4 op4 in4 vcm4 vdd 0 pm2_phi2
xnb4 on4 ip4 vcm4 0 0 pm2_phi2
vj4 cb4 ca4 dc 0 ac 1
ij4 0 cb4 dc 0 ac 0
lca4 op4 vcm4 1e9
lcb4 on4 vcm4 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 100 1g
let tv1 = -v(ca1)/v(cb1)
let tv2 = -v(ca2)/v(cb2)
let tv3 = -v(ca3)/v(cb3)
let tv4 = -v(ca4)/v(cb4)

* current injection
alter vj1 acmag = 0
alter ij1 acmag = 1
alter vj2 acmag = 0
alter ij2 acmag = 1
alter vj3 acmag = 0
alter ij3 acmag = 1
alter vj4 acmag = 0
alter ij4 acmag = 1
ac dec 20 100 1g
let ti1 = i(vj1)/(1 - i(vj1))
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t_int1_phi1_re = real(t1)
let t_int1_phi1_im = imag(t1)
let ti2 = i(vj2)/(1 - i(vj2))
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t_int1_phi2_re = real(t2)
let t_int1_phi2_im = imag(t2)
let ti3 = i(vj3)/(1 - i(vj3))
let t3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let t_int2_phi1_re = real(t3)
let t_int2_phi1_im = imag(t3)
let ti4 = i(vj4)/(1 - i(vj4))
let t4 = (ac1.tv4*ti4 - 1)/(ac1.tv4 + ti4 + 2)
let t_int2_phi2_re = real(t4)
let t_int2_phi2_im = imag(t4)
wrdata loop.txt t_int1_phi1_re t_int1_phi1_im t_int1_phi2_re t_int1_phi2_im t_int2_phi1_re t_int2_phi1_im t_int2_phi2_re t_int2_phi2_im
.endc
.end
