* Second integrator
.subckt int2 o1p o1n y yb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm ibias o2p o2n vdd vss

* OTA: vgp is the inverting input of o2p
XOTA vgn vgp o2p o2n vcm ibias ph1 ph1b ph2 ph2b vdd vss ota_fc

* DAC bottom plates: bp on the p half, so y = 1 lowers x2
XDAC y yb ph1 ph1b ph2 ph2b vcm bp bn vdd vss dac1b

* Unit 200 fF (11.49u square): Cint2 8, Cin2 5, Cfb2 2 units

* Cin2
XCinp1 tp bip cap_cmim w=11.49u l=11.49u
XCinp2 tp bip cap_cmim w=11.49u l=11.49u
XCinp3 tp bip cap_cmim w=11.49u l=11.49u
XCinp4 tp bip cap_cmim w=11.49u l=11.49u
XCinp5 tp bip cap_cmim w=11.49u l=11.49u
XCinn1 tn bin cap_cmim w=11.49u l=11.49u
XCinn2 tn bin cap_cmim w=11.49u l=11.49u
XCinn3 tn bin cap_cmim w=11.49u l=11.49u
XCinn4 tn bin cap_cmim w=11.49u l=11.49u
XCinn5 tn bin cap_cmim w=11.49u l=11.49u

* Cfb2
XCfbp1 tp bp cap_cmim w=11.49u l=11.49u
XCfbp2 tp bp cap_cmim w=11.49u l=11.49u
XCfbn1 tn bn cap_cmim w=11.49u l=11.49u
XCfbn2 tn bn cap_cmim w=11.49u l=11.49u

* Cint2
XCintp1 vgp o2p cap_cmim w=11.49u l=11.49u
XCintp2 vgp o2p cap_cmim w=11.49u l=11.49u
XCintp3 vgp o2p cap_cmim w=11.49u l=11.49u
XCintp4 vgp o2p cap_cmim w=11.49u l=11.49u
XCintp5 vgp o2p cap_cmim w=11.49u l=11.49u
XCintp6 vgp o2p cap_cmim w=11.49u l=11.49u
XCintp7 vgp o2p cap_cmim w=11.49u l=11.49u
XCintp8 vgp o2p cap_cmim w=11.49u l=11.49u
XCintn1 vgn o2n cap_cmim w=11.49u l=11.49u
XCintn2 vgn o2n cap_cmim w=11.49u l=11.49u
XCintn3 vgn o2n cap_cmim w=11.49u l=11.49u
XCintn4 vgn o2n cap_cmim w=11.49u l=11.49u
XCintn5 vgn o2n cap_cmim w=11.49u l=11.49u
XCintn6 vgn o2n cap_cmim w=11.49u l=11.49u
XCintn7 vgn o2n cap_cmim w=11.49u l=11.49u
XCintn8 vgn o2n cap_cmim w=11.49u l=11.49u

* o1 sampling, phi1
XMns1p o1p ph1 bip vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps1p o1p ph1b bip vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMns1n o1n ph1 bin vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps1n o1n ph1b bin vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cin2 bottom short, phi2
XMns3 bip ph2 bin vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps3 bip ph2b bin vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Top plates to vcm, early phi1
* Bottom-plate sampling: these open first, while int1 still holds o1 in closed loop
* (its Chold feedback goes with ph1, 5 ns later), so the sample is taken here and
* o1's movement after ph1 falls no longer reaches the charge on Cin2.
XMns2p tp ph1e vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps2p tp ph1eb vcm vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMns2n tn ph1e vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps2n tn ph1eb vcm vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Top plates to vg, early phi2
* opens before the bottom plates (Cin2 short and DAC on ph2), for the same reason
XMns4p tp ph2e vgp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps4p tp ph2eb vgp vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMns4n tn ph2e vgn vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps4n tn ph2eb vgn vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cint2 reset
XMnrp vgp rst_r o2p vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMprp vgp rst_rb o2p vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnrn vgn rst_r o2n vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMprn vgn rst_rb o2n vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load estimate
Cw_tp tp vss 5f
Cw_tn tn vss 5f
* wire load estimate
Cw_vgp vgp vss 5f
Cw_vgn vgn vss 5f
* wire load estimate
Cw_o2p o2p vss 20f
Cw_o2n o2n vss 20f
.ends int2
