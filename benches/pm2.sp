pm2: second-integrator OTA loop gain in phi1 and phi2, differential, double injection

* per half: Cin2 = 1p, Cfb2 = 0.4p, Cint2 = 1.6p, comparator input 20f
* 5 kohm for every closed switch; 1 Tohm beside Cint2, whose summing node floats at DC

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

* the bias loops need a hint and more than 100 Newton steps for the operating point at fast
.option itl1=500
.nodeset v(xb1.nb)=0.6 v(xb1.pb)={vdd-0.8} v(xb2.nb)=0.6 v(xb2.pb)={vdd-0.8}

vdd vdd 0 {vdd}

* phi1 copy
xb1 ib1x ib1 vdd 0 bias
xd1 ib1x ib1x 0 0 sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vcm1s vcm1s 0 {vdd/2}
rcm1 vcm1s vcm1 50k
ccm1 vcm1 0 20p
vh1 p1h 0 {vdd}
vl1 p1l 0 0
xota1 ip1 in1 op1 on1 vcm1 ib1 p1h p1l p1l p1h vdd 0 ota_fc
xna op1 ga1 0 pm2_phi1
xnb on1 gb1 0 pm2_phi1
vja1 in1 ga1 dc 0 ac 0.5
vjb1 ip1 gb1 dc 0 ac -0.5
ija1 0 in1 dc 0 ac 0
ijb1 ip1 0 dc 0 ac 0
* DC only: holds the output common mode at vcm for the operating point
lca1 op1 vcm1 1e9
lcb1 on1 vcm1 1e9

* phi2 copy
xb2 ib2x ib2 vdd 0 bias
xd2 ib2x ib2x 0 0 sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vcm2s vcm2s 0 {vdd/2}
rcm2 vcm2s vcm2 50k
ccm2 vcm2 0 20p
vh2 p2h 0 {vdd}
vl2 p2l 0 0
xota2 ip2 in2 op2 on2 vcm2 ib2 p2l p2h p2h p2l vdd 0 ota_fc
xnc op2 ga2 vcm2 vdd 0 pm2_phi2
xnd on2 gb2 vcm2 0 0 pm2_phi2
vja2 in2 ga2 dc 0 ac 0.5
vjb2 ip2 gb2 dc 0 ac -0.5
ija2 0 in2 dc 0 ac 0
ijb2 ip2 0 dc 0 ac 0
lca2 op2 vcm2 1e9
lcb2 on2 vcm2 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 100 1g
let tv1 = -(v(ga1) - v(gb1))/(v(in1) - v(ip1))
let tv2 = -(v(ga2) - v(gb2))/(v(in2) - v(ip2))

* current injection
alter vja1 acmag = 0
alter vjb1 acmag = 0
alter vja2 acmag = 0
alter vjb2 acmag = 0
alter ija1 acmag = 0.5
alter ijb1 acmag = 0.5
alter ija2 acmag = 0.5
alter ijb2 acmag = 0.5
ac dec 20 100 1g
let ia1 = i(vja1) - i(vjb1)
let ia2 = i(vja2) - i(vjb2)
let ti1 = ia1/(1 - ia1)
let ti2 = ia2/(1 - ia2)

let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t_phi1_re = real(t1)
let t_phi1_im = imag(t1)
let t_phi2_re = real(t2)
let t_phi2_im = imag(t2)
wrdata loop.txt t_phi1_re t_phi1_im t_phi2_re t_phi2_im
.endc
.end
