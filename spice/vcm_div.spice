* Common-mode and test-tap divider
.subckt vcm_div q3 vcm q1 vdd vss

* 4 x 200 kohm, equal units
* l = 61.7u: 200 kohm at typical sheet resistance
XR4 vdd q3 vss rhigh w=0.5u l=61.7u
XR3 q3 vcm vss rhigh w=0.5u l=61.7u
XR2 vcm q1 vss rhigh w=0.5u l=61.7u
XR1 q1 vss vss rhigh w=0.5u l=61.7u

* vcm decoupling, 10 pF to each rail
* Two 5 pF plates each: one cmim plate may not exceed 5625 um2.
XCu1 vcm vdd cap_cmim w=57.7u l=57.7u
XCu2 vcm vdd cap_cmim w=57.7u l=57.7u
XCd1 vcm vss cap_cmim w=57.7u l=57.7u
XCd2 vcm vss cap_cmim w=57.7u l=57.7u
.ends vcm_div
