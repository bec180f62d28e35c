* Beta-multiplier bias with start-up, PMOS current outputs

.subckt bias ibias1 ibias2 vdd vss

* NMOS pair 1:8 in weak inversion, dV = n VT ln 8 across R
XM1 nb nb vss vss sg13_hv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XM2A pb nb rs vss sg13_hv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XM2B pb nb rs vss sg13_hv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XM2C pb nb rs vss sg13_hv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XM2D pb nb rs vss sg13_hv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XM2E pb nb rs vss sg13_hv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XM2F pb nb rs vss sg13_hv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XM2G pb nb rs vss sg13_hv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
XM2H pb nb rs vss sg13_hv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u

* R about 65 kohm for 1 uA; rppd carries most of it because rhigh's -2300 ppm/K
* and 25 % corner spread add to the VT slope of the current
XRH rs rm vss rhigh w=1u l=10u
XRP rm vss vss rppd w=0.5u l=98u

* PMOS mirror, unit 2u/4u = 0.5 uA
XP1A pb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1B pb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2A nb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2B nb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ibias1: 4 units, 2 uA
XO1A ibias1 pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XO1B ibias1 pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XO1C ibias1 pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XO1D ibias1 pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ibias2: 1 unit, 0.5 uA
XO2A ibias2 pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up: st high while nb is low, pulls pb down
* pull-up: eight minimum-width PMOS of the kit's longest L in series, about 0.1 uA
XS1A s1 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1B s2 vss s1 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1C s3 vss s2 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1D s4 vss s3 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1E s5 vss s4 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1F s6 vss s5 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1G s7 vss s6 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1H st vss s7 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2 pb st vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3 st nb vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends bias
