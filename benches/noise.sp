noise: first-integrator noise in phi1 and phi2 from .noise, for the input-referred estimate

* Same loads as pm1, loop closed. phi2: differential noise across Cint1, what the end of
* transfer keeps. phi1: differential noise across Ccds, what the end of sampling keeps.
* The 5 kohm switches make their own kT/C here; the DC-path resistors are silent.

.subckt noise_phi2 out vg sh rail ni vdd vss
rint n0 ni 5k
cint out ni 5p
rintdc out ni 1e12 noisy=0
rcds n0 nc 5k
ccds vg nc 2p
rcdsdc vg nc 1e12 noisy=0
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
.ends noise_phi2

.subckt noise_phi1 out vg vcm nc vdd vss
rh3 out h3 5k
ch3 h3 vg 0.5p
rh4 out h4 5k
ch4 h4 vg 0.5p
rholddc out vg 1e12 noisy=0
ccds vg nc 2p
rcds nc vcm 5k
cint out ni 5p
cni ni vss 20f
rintdc out ni 1e12 noisy=0
rin2 out n2 5k
cin2 n2 vcm 1p
* stray and wire load estimate
cvg vg vss 50f
cout out vss 100f
.ends noise_phi1

* the bias loops need a hint and more than 100 Newton steps for the operating point at fast
.option itl1=500
.nodeset v(xb1.nb)=0.6 v(xb1.pb)={vdd-0.8} v(xb2.nb)=0.6 v(xb2.pb)={vdd-0.8}

vdd vdd 0 {vdd}

* phi1 copy
xb1 ib1 ib1x vdd 0 bias
xd1 ib1x ib1x 0 0 sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vcm1s vcm1s 0 dc {vdd/2} ac 1
rcm1 vcm1s vcm1 50k
ccm1 vcm1 0 20p
vh1 p1h 0 {vdd}
vl1 p1l 0 0
xota1 gb1 ga1 op1 on1 vcm1 ib1 p1h p1l p1l p1h vdd 0 ota_fc
xna op1 ga1 vcm1 nca1 vdd 0 noise_phi1
xnb on1 gb1 vcm1 ncb1 vdd 0 noise_phi1
* noiseless difference: (vg - far plate) of half a minus that of half b
es1 s1 0 poly(2) ga1 nca1 gb1 ncb1 0 1 -1
* DC only: holds the output common mode at vcm for the operating point
lca1 op1 vcm1 1e9
lcb1 on1 vcm1 1e9

* phi2 copy
xb2 ib2 ib2x vdd 0 bias
xd2 ib2x ib2x 0 0 sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
vcm2s vcm2s 0 dc {vdd/2} ac 1
rcm2 vcm2s vcm2 50k
ccm2 vcm2 0 20p
vh2 p2h 0 {vdd}
vl2 p2l 0 0
xota2 gb2 ga2 op2 on2 vcm2 ib2 p2l p2h p2h p2l vdd 0 ota_fc
xnc op2 ga2 sh2 vdd nia2 vdd 0 noise_phi2
xnd on2 gb2 sh2 0 nib2 vdd 0 noise_phi2
* noiseless difference: (out - n0 plate) of half a minus that of half b
es2 s2 0 poly(2) op2 nia2 on2 nib2 0 1 -1
rsh2 sh2 vcm2 1e12 noisy=0
lca2 op2 vcm2 1e9
lcb2 on2 vcm2 1e9

* rhigh and rppd alone, to show that they make noise in .noise
vrt rt 0 dc 0 ac 1
xrh rt rh 0 rhigh w=1u l=10u
xrp rt rp 0 rppd w=0.5u l=98u
rhload rh 0 1e15 noisy=0
rpload rp 0 1e15 noisy=0
vrh rhm 0 1
xrhm rhm 0 0 rhigh w=1u l=10u
vrp rpm 0 1
xrpm rpm 0 0 rppd w=0.5u l=98u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let rhigh_ohm = abs(1/i(vrh))
let rppd_ohm = abs(1/i(vrp))

noise v(s2) vcm2s dec 20 100 1g
setplot noise1
let s_phi2 = onoise_spectrum^2
wrdata noise_phi2.txt s_phi2

noise v(s1) vcm1s dec 20 100 1g
setplot noise3
let s_phi1 = onoise_spectrum^2
wrdata noise_phi1.txt s_phi1

noise v(rh) vrt lin 2 10k 20k
setplot noise5
let s_rhigh = onoise_spectrum^2
let r_rhigh = s_rhigh*0 + op1.rhigh_ohm
noise v(rp) vrt lin 2 10k 20k
setplot noise7
let s_rppd = onoise_spectrum^2
let r_rppd = s_rppd*0 + op1.rppd_ohm
wrdata resistors.txt noise5.s_rhigh noise5.r_rhigh s_rppd r_rppd
.endc
.end
