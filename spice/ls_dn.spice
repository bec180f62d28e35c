* Level shifter from VDD to vddd, two inverters on vddd

.subckt ls_dn a y vddd vdd vss
* input at VDD levels; the PMOS is off with its gate above vddd
XMn1 m a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1 m a vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2 y m vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp2 y m vddd vddd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends ls_dn
