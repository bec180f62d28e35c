pm1: first-integrator OTA loop gain in phi1 and phi2, differential, double injection

* per half: Cin1 = Cfb1 = 1p, Ccds = 2p, Cint1 = 5p, Chold3 = Chold4 = 0.5p, int2 Cin2 = 1p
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

* the bias loops need a hint and more than 100 Newton steps for the operating point at fast
.option itl1=500
.nodeset v(xb1.nb)=0.6 v(xb1.pb)={vdd-0.8} v(xb2.nb)=0.6 v(xb2.pb)={vdd-0.8}

vdd vdd 0 {vdd}

* phi1 copy
xb1 ib1 ib1x vdd 0 bias
xd1 ib1x ib1x 0 0 sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vcm1s vcm1s 0 {vdd/2}
rcm1 vcm1s vcm1 50k
ccm1 vcm1 0 20p
vh1 p1h 0 {vdd}
vl1 p1l 0 0
xota1 ip1 in1 op1 on1 vcm1 ib1 p1h p1l p1l p1h vdd 0 ota_fc
xna op1 ga1 vcm1 vdd 0 pm1_phi1
xnb on1 gb1 vcm1 vdd 0 pm1_phi1
vja1 in1 ga1 dc 0 ac 0.5
vjb1 ip1 gb1 dc 0 ac -0.5
ija1 0 in1 dc 0 ac 0
ijb1 ip1 0 dc 0 ac 0
* DC only: holds the output common mode at vcm for the operating point
lca1 op1 vcm1 1e9
lcb1 on1 vcm1 1e9

* phi2 copy
xb2 ib2 ib2x vdd 0 bias
xd2 ib2x ib2x 0 0 sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vcm2s vcm2s 0 {vdd/2}
rcm2 vcm2s vcm2 50k
ccm2 vcm2 0 20p
vh2 p2h 0 {vdd}
vl2 p2l 0 0
xota2 ip2 in2 op2 on2 vcm2 ib2 p2l p2h p2h p2l vdd 0 ota_fc
xnc op2 ga2 sh2 vdd vdd 0 pm1_phi2
xnd on2 gb2 sh2 0 vdd 0 pm1_phi2
rsh2 sh2 vcm2 1e12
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
let va1 = v(ga1) - v(gb1)
let vb1 = v(in1) - v(ip1)
let va2 = v(ga2) - v(gb2)
let vb2 = v(in2) - v(ip2)
let tv1 = -va1/vb1
let tv2 = -va2/vb2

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
