startup: bias reference current 100 us after a VDD ramp of tramp, loaded by both OTAs

* supply ramp from zero, every node starting at zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vtr tr 0 {tramp}
xb ib1 ib2 vdd 0 bias

* loads: the two OTAs, inputs at mid-supply, CMFB held in phi1
rmid1 vdd mid 100k
rmid2 mid 0 100k
cmid mid 0 20p
xota1 mid mid op1 on1 mid ib1 vdd 0 0 vdd vdd 0 ota_fc
xota2 mid mid op2 on2 mid ib2 vdd 0 0 vdd vdd 0 ota_fc

.tran 20n {tramp + 110u} uic
.control
set num_threads=1
save v(tr) v(vdd) @n.xb.xm1.nsg13_hv_nmos[ids] @n.xb.xo2a.nsg13_hv_pmos[ids]
run
let tmeas = v(tr)[0] + 100u
meas tran iref find @n.xb.xm1.nsg13_hv_nmos[ids] at=$&tmeas
meas tran iout2 find @n.xb.xo2a.nsg13_hv_pmos[ids] at=$&tmeas
let ibias_ua = iref*1e6
let ibias2_na = abs(iout2)*1e9
echo "ibias2 output $&ibias2_na nA"
echo "ibias_ua = $&ibias_ua"
.endc
.end
