* Level shifter from vddd to VDD, cross-coupled

.subckt ls_up a y vddd vdd vss
* input complement on vddd
XMn0 ab a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp0 ab a vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-downs see only vddd of drive, so they are made five times stronger than the
* long-L pull-ups at sf, -40 C and VDD 3.6 V
XMn1 n1 a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2 n2 ab vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp1 n1 n2 vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2 n2 n1 vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output
XMn3 y n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp3 y n1 vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends ls_up
