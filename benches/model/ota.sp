model ota: DC gain of int1's and int2's OTA, phi2 configuration, loop open
* ota_fc on ibias1 (int1) and on ibias2 (int2) of one bias block. The outputs are held at vcm
* through 1e12 H, so the operating point exists and the loop is open above a millihertz.
* Phases held: ph2 high, ph1 low, as in the transfer that the leak comes from.

.option itl1=500 rshunt=1e12
.nodeset v(xb.nb)=0.6 v(xb.pb)={vdd-0.8}

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vh ph_high 0 {vdd}
vl ph_low 0 0

xb ibias1 ibias2 vdd 0 bias

* differential drive about vcm
vp inp vcm dc 0 ac 0.5
vn inn vcm dc 0 ac -0.5

x1 inp inn o1p o1n vcm ibias1 ph_low ph_high ph_high ph_low vdd 0 ota_fc
l1p o1p vcm 1e12
l1n o1n vcm 1e12
c1p o1p 0 5p
c1n o1n 0 5p

x2 inp inn o2p o2n vcm ibias2 ph_low ph_high ph_high ph_low vdd 0 ota_fc
l2p o2p vcm 1e12
l2n o2n vcm 1e12
c2p o2p 0 4p
c2n o2n 0 4p

.control
set num_threads=1
op
let cm1 = (v(o1p) + v(o1n))/2
let cm2 = (v(o2p) + v(o2n))/2
echo "ota: output common mode $&cm1 V and $&cm2 V"
ac dec 5 1m 10
let a1 = abs(v(o1p) - v(o1n))
let a2 = abs(v(o2p) - v(o2n))
let a0_int1_db = db(a1[0])
let a0_int2_db = db(a2[0])
let droop1_db = db(a1[0]) - db(a1[2])
echo "a0_int1_db = $&a0_int1_db"
echo "a0_int2_db = $&a0_int2_db"
echo "ota: gain droop from 1 mHz to 10 mHz $&droop1_db dB"
.endc
.end
