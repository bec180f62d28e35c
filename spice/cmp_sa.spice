* StrongARM comparator with NAND set-reset latch and reset

.subckt cmp_sa_inv a y vdd vss
XMn y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp y a vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends cmp_sa_inv

.subckt cmp_sa_nor2 a b y vdd vss
XMna y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpa m a vdd vdd sg13_hv_pmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMpb y b m vdd sg13_hv_pmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends cmp_sa_nor2

.subckt cmp_sa_nand3 a b c y vdd vss
XMna y a m1 vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMnb m1 b m2 vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMnc m2 c vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpa y a vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMpb y b vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMpc y c vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends cmp_sa_nand3

* output driver, two dac1b and one ls_dn
.subckt cmp_sa_drv a y vdd vss
XMn y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp y a vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends cmp_sa_drv

.subckt cmp_sa inp inn phc rst_r y yb vdd vss
* strobe gated by reset
Xi1 phc phcb vdd vss cmp_sa_inv
Xi2 rst_r rstb vdd vss cmp_sa_inv
Xg1 phcb rst_r ck vdd vss cmp_sa_nor2

* input pair, long L for matching and low kickback
XM1 x1 inp tail vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 x2 inn tail vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 tail ck vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regenerative pair; outm falls when inp > inn
XM3 outm outp x1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 outp outm x2 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 outm outp vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 outp outm vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge while ck is low
XM8 outm ck vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 outp ck vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 x1 ck vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 x2 ck vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffers, so outm and outp see equal loads whatever the latch holds
Xb1 outm bm1 vdd vss cmp_sa_inv
Xb2 bm1 sm vdd vss cmp_sa_inv
Xb3 outp bp1 vdd vss cmp_sa_inv
Xb4 bp1 sp vdd vss cmp_sa_inv

* set-reset latch, reset forces q = 0
Xs1 sm qb vdd q vdd vss cmp_sa_nand3
Xs2 sp q rstb qb vdd vss cmp_sa_nand3
Xo1 qb y vdd vss cmp_sa_drv
Xo2 q yb vdd vss cmp_sa_drv
.ends cmp_sa
