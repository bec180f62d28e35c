* First integrator with correlated double sampling
.subckt int1_cds vip vin y yb ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm ibias oap oan o1p o1n vdd vss

* OTA: vgp is the inverting input of oap
XOTA vgn vgp oap oan vcm ibias ph1 ph1b ph2 ph2b vdd vss ota_fc

* DAC bottom plates: bp on the p half, so y = 1 lowers x1
* its phi1 switches open on the late phase, after vg is frozen
XDAC y yb ph1l ph1lb ph2 ph2b vcm bp bn vdd vss dac1b

* Cin1, 4 Cu a half
XCinp1 n0p bip cap_cmim w=12.9u l=12.9u
XCinp2 n0p bip cap_cmim w=12.9u l=12.9u
XCinp3 n0p bip cap_cmim w=12.9u l=12.9u
XCinp4 n0p bip cap_cmim w=12.9u l=12.9u
XCinn1 n0n bin cap_cmim w=12.9u l=12.9u
XCinn2 n0n bin cap_cmim w=12.9u l=12.9u
XCinn3 n0n bin cap_cmim w=12.9u l=12.9u
XCinn4 n0n bin cap_cmim w=12.9u l=12.9u

* Cfb1, 4 Cu a half
XCfbp1 n0p bp cap_cmim w=12.9u l=12.9u
XCfbp2 n0p bp cap_cmim w=12.9u l=12.9u
XCfbp3 n0p bp cap_cmim w=12.9u l=12.9u
XCfbp4 n0p bp cap_cmim w=12.9u l=12.9u
XCfbn1 n0n bn cap_cmim w=12.9u l=12.9u
XCfbn2 n0n bn cap_cmim w=12.9u l=12.9u
XCfbn3 n0n bn cap_cmim w=12.9u l=12.9u
XCfbn4 n0n bn cap_cmim w=12.9u l=12.9u

* Ccds, 8 Cu a half
XCcdsp1 vgp n0p cap_cmim w=12.9u l=12.9u
XCcdsp2 vgp n0p cap_cmim w=12.9u l=12.9u
XCcdsp3 vgp n0p cap_cmim w=12.9u l=12.9u
XCcdsp4 vgp n0p cap_cmim w=12.9u l=12.9u
XCcdsp5 vgp n0p cap_cmim w=12.9u l=12.9u
XCcdsp6 vgp n0p cap_cmim w=12.9u l=12.9u
XCcdsp7 vgp n0p cap_cmim w=12.9u l=12.9u
XCcdsp8 vgp n0p cap_cmim w=12.9u l=12.9u
XCcdsn1 vgn n0n cap_cmim w=12.9u l=12.9u
XCcdsn2 vgn n0n cap_cmim w=12.9u l=12.9u
XCcdsn3 vgn n0n cap_cmim w=12.9u l=12.9u
XCcdsn4 vgn n0n cap_cmim w=12.9u l=12.9u
XCcdsn5 vgn n0n cap_cmim w=12.9u l=12.9u
XCcdsn6 vgn n0n cap_cmim w=12.9u l=12.9u
XCcdsn7 vgn n0n cap_cmim w=12.9u l=12.9u
XCcdsn8 vgn n0n cap_cmim w=12.9u l=12.9u

* Cint1, 20 Cu a half
XCintp1 intp o1p cap_cmim w=12.9u l=12.9u
XCintp2 intp o1p cap_cmim w=12.9u l=12.9u
XCintp3 intp o1p cap_cmim w=12.9u l=12.9u
XCintp4 intp o1p cap_cmim w=12.9u l=12.9u
XCintp5 intp o1p cap_cmim w=12.9u l=12.9u
XCintp6 intp o1p cap_cmim w=12.9u l=12.9u
XCintp7 intp o1p cap_cmim w=12.9u l=12.9u
XCintp8 intp o1p cap_cmim w=12.9u l=12.9u
XCintp9 intp o1p cap_cmim w=12.9u l=12.9u
XCintp10 intp o1p cap_cmim w=12.9u l=12.9u
XCintp11 intp o1p cap_cmim w=12.9u l=12.9u
XCintp12 intp o1p cap_cmim w=12.9u l=12.9u
XCintp13 intp o1p cap_cmim w=12.9u l=12.9u
XCintp14 intp o1p cap_cmim w=12.9u l=12.9u
XCintp15 intp o1p cap_cmim w=12.9u l=12.9u
XCintp16 intp o1p cap_cmim w=12.9u l=12.9u
XCintp17 intp o1p cap_cmim w=12.9u l=12.9u
XCintp18 intp o1p cap_cmim w=12.9u l=12.9u
XCintp19 intp o1p cap_cmim w=12.9u l=12.9u
XCintp20 intp o1p cap_cmim w=12.9u l=12.9u
XCintn1 intn o1n cap_cmim w=12.9u l=12.9u
XCintn2 intn o1n cap_cmim w=12.9u l=12.9u
XCintn3 intn o1n cap_cmim w=12.9u l=12.9u
XCintn4 intn o1n cap_cmim w=12.9u l=12.9u
XCintn5 intn o1n cap_cmim w=12.9u l=12.9u
XCintn6 intn o1n cap_cmim w=12.9u l=12.9u
XCintn7 intn o1n cap_cmim w=12.9u l=12.9u
XCintn8 intn o1n cap_cmim w=12.9u l=12.9u
XCintn9 intn o1n cap_cmim w=12.9u l=12.9u
XCintn10 intn o1n cap_cmim w=12.9u l=12.9u
XCintn11 intn o1n cap_cmim w=12.9u l=12.9u
XCintn12 intn o1n cap_cmim w=12.9u l=12.9u
XCintn13 intn o1n cap_cmim w=12.9u l=12.9u
XCintn14 intn o1n cap_cmim w=12.9u l=12.9u
XCintn15 intn o1n cap_cmim w=12.9u l=12.9u
XCintn16 intn o1n cap_cmim w=12.9u l=12.9u
XCintn17 intn o1n cap_cmim w=12.9u l=12.9u
XCintn18 intn o1n cap_cmim w=12.9u l=12.9u
XCintn19 intn o1n cap_cmim w=12.9u l=12.9u
XCintn20 intn o1n cap_cmim w=12.9u l=12.9u

* Chold3 and Chold4, 2 Cu each
XCh3p1 h3p o1p cap_cmim w=12.9u l=12.9u
XCh3p2 h3p o1p cap_cmim w=12.9u l=12.9u
XCh4p1 h4p o1p cap_cmim w=12.9u l=12.9u
XCh4p2 h4p o1p cap_cmim w=12.9u l=12.9u
XCh3n1 h3n o1n cap_cmim w=12.9u l=12.9u
XCh3n2 h3n o1n cap_cmim w=12.9u l=12.9u
XCh4n1 h4n o1n cap_cmim w=12.9u l=12.9u
XCh4n2 h4n o1n cap_cmim w=12.9u l=12.9u

* Input sampling, late phi1
* 1u/2u: 5 kohm into 1 pF at mid-rail; its charge lands on a plate that floats in phi2.
* Late phase: n0 (ph1e) and vg (ph1) are frozen before these open, so their charge
* injection moves only the bottom plates, which phi2 then drives.
XMns1p vip ph1l bip vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps1p vip ph1lb bip vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMns1n vin ph1l bin vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps1n vin ph1lb bin vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cin bottom short, phi2
XMns3 bip ph2 bin vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps3 bip ph2b bin vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* n0 to vcm, early phi1
* Opens first, so the sampled charge on n0 is set here
XMns2p n0p ph1e vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps2p n0p ph1eb vcm vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMns2n n0n ph1e vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps2n n0n ph1eb vcm vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cint1 to n0, early phi2
* 2u/4u: 1.7 kohm in the feedback path keeps its pole above 40 MHz
XMns4p intp ph2e n0p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMps4p intp ph2eb n0p vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMns4n intn ph2e n0n vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMps4n intn ph2eb n0n vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Chold plates to vg, phi1
* 0.5u/1u: smallest charge on vg, which the CDS cannot see
XMnh3vp h3p ph1 vgp vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMph3vp h3p ph1b vgp vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnh4vp h4p ph1 vgp vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMph4vp h4p ph1b vgp vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnh3vn h3n ph1 vgn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMph3vn h3n ph1b vgn vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnh4vn h4n ph1 vgn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMph4vn h4n ph1b vgn vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Chold plates to the rails, phi2
XMh3dp h3p ph2b vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh4sp h4p ph2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh3dn h3n ph2b vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh4sn h4n ph2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Cint1 reset
XMnrp intp rst_r o1p vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMprp intp rst_rb o1p vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnrn intn rst_r o1n vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMprn intn rst_rb o1n vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends int1_cds
