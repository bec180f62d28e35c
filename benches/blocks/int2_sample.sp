int2_sample: int2's sample of o1 against o1 moving after ph1 falls (FC-2), with the first cut as contrast
* cells: int2 ota_fc dac1b bias vcm_div clkgen
* Four int2 copies on one transistor clkgen, so the edges come in clkgen's order at
* each corner. o1 comes from ideal sources: x1 = +0.6 V held while ph1 is high; in the
* "jump" copies it falls to 0 as ph1 falls (0.5 ns behind the ph1 edge: faster than
* int1's output can leave once the Chold switches open) and returns as ph1 rises.
* The "hold" copies keep x1 = +0.6 V throughout. Both see the same y, so the
* difference of their output steps is what int2 takes from o1's movement.
*   new_*: int2 as built, top plates on ph1e and ph2e (bottom-plate sampling)
*   old_*: int2_first_cut below, the first cut's connection, top plates on ph1 and ph2

.options reltol=1e-4

Vdd vdd 0 PWL(0 0 0.5u {vdd})
Vss vss 0 0

* clk at VDD levels (as from ls_up), rising at 1 us + k * 4 us; rst follows the supply
* up and is dropped after the clk rising at 9 us, so rst_r falls as phi1 begins at 13 us
Vclk clks 0 PULSE(0 {vdd} 1u 5n 5n 1.995u 4u)
Rclk clks clk 1k
Vrst rsts 0 PWL(0 0 0.5u {vdd} 9.05u {vdd} 9.055u 0)
Rrst rsts rst 1k
Xclk clk rst ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb phc rst_r rst_rb vdd vss clkgen
* int1's switch gates and wire, a stand-in, on every phase
Cl1 ph1 0 100f
Cl2 ph1b 0 100f
Cl3 ph1e 0 100f
Cl4 ph1eb 0 100f
Cl5 ph1l 0 100f
Cl6 ph1lb 0 100f
Cl7 ph2 0 100f
Cl8 ph2b 0 100f
Cl9 ph2e 0 100f
Cl10 ph2eb 0 100f
Cl11 rst_r 0 100f
Cl12 rst_rb 0 100f
Cl13 phc 0 30f

* decision for the transfers from 15 us on: 0, 1, 1, 1 repeated, changing in the
* middle of phi1; with x1 = 0.6 V it keeps x2 within 0.4 VDD differential in the ideal loop
Vy ys 0 PULSE(0 {vdd} 18u 5n 5n 11.995u 16u)
Ry ys y 300
Vyb ybs 0 PULSE({vdd} 0 18u 5n 5n 11.995u 16u)
Ryb ybs yb 300

* g: 0 while ph1 is high, 1 once it is low, 0.5 ns behind the ph1 edge
* (with 2 ns the first cut took 1.2e-4 of the jump at tt; with 0.1 ns the run stopped
* in the supply ramp)
Bg gs 0 V = min(max(1 - v(ph1)/max(v(vdd), 0.1), 0), 1)
Rg gs g 1k
Cg g 0 0.5p
* o1 around VDD/2, the common mode int1 holds it at
Bo1p_h o1p_h 0 V = v(vdd)/2 + 0.3
Bo1n_h o1n_h 0 V = v(vdd)/2 - 0.3
Bo1p_j o1p_j 0 V = v(vdd)/2 + 0.3*(1 - v(g))
Bo1n_j o1n_j 0 V = v(vdd)/2 - 0.3*(1 - v(g))

* new connection, hold and jump
Xvcm_nh q3_nh vcm_nh q1_nh vdd vss vcm_div
Xbias_nh ib1_nh ib2_nh vdd vss bias
Rsp_nh ib1_nh 0 100k
Xnh o1p_h o1n_h y yb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm_nh ib2_nh o2p_nh o2n_nh
+ vdd vss int2
Xvcm_nj q3_nj vcm_nj q1_nj vdd vss vcm_div
Xbias_nj ib1_nj ib2_nj vdd vss bias
Rsp_nj ib1_nj 0 100k
Xnj o1p_j o1n_j y yb ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst_r rst_rb vcm_nj ib2_nj o2p_nj o2n_nj
+ vdd vss int2

* first cut's connection, hold and jump
Xvcm_oh q3_oh vcm_oh q1_oh vdd vss vcm_div
Xbias_oh ib1_oh ib2_oh vdd vss bias
Rsp_oh ib1_oh 0 100k
Xoh o1p_h o1n_h y yb ph1 ph1b ph2 ph2b rst_r rst_rb vcm_oh ib2_oh o2p_oh o2n_oh vdd vss int2_first_cut
Xvcm_oj q3_oj vcm_oj q1_oj vdd vss vcm_div
Xbias_oj ib1_oj ib2_oj vdd vss bias
Rsp_oj ib1_oj 0 100k
Xoj o1p_j o1n_j y yb ph1 ph1b ph2 ph2b rst_r rst_rb vcm_oj ib2_oj o2p_oj o2n_oj vdd vss int2_first_cut

* comparator input load
Cc1 o2p_nh 0 20f
Cc2 o2n_nh 0 20f
Cc3 o2p_nj 0 20f
Cc4 o2n_nj 0 20f
Cc5 o2p_oh 0 20f
Cc6 o2n_oh 0 20f
Cc7 o2p_oj 0 20f
Cc8 o2n_oj 0 20f

* The first cut's int2, kept here only as the contrast: its top plates go to vcm
* on ph1 and to vg on ph2, the same edges as the o1 and Cin2-short switches (FC-2).
.subckt int2_first_cut o1p o1n y yb ph1 ph1b ph2 ph2b rst_r rst_rb vcm ibias o2p o2n vdd vss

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

* Top plates to vcm, phi1
XMns2p tp ph1 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps2p tp ph1b vcm vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMns2n tn ph1 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps2n tn ph1b vcm vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Top plates to vg, phi2
XMns4p tp ph2 vgp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps4p tp ph2b vgp vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMns4n tn ph2 vgn vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMps4n tn ph2b vgn vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
.ends int2_first_cut

.control
set num_threads=1
save v(vdd) v(ph1) v(ph1e) v(ph2) v(rst_r) v(o1p_j) v(o1n_j) v(o2p_nh) v(o2n_nh) v(o2p_nj) v(o2n_nj) v(o2p_oh) v(o2n_oh) v(o2p_oj) v(o2n_oj)
tran 10n 47u 0 20n
rusage all
let vh = v(vdd)[length(v(vdd))-1]/2
* x2 held in phi1, 1.75 us after clk rising: before the first transfer (13 us) and
* after the eighth (45 us)
let d_new = (v(o2p_nj) - v(o2n_nj)) - (v(o2p_nh) - v(o2n_nh))
let d_old = (v(o2p_oj) - v(o2n_oj)) - (v(o2p_oh) - v(o2n_oh))
let x2_nh = v(o2p_nh) - v(o2n_nh)
let x1_j = v(o1p_j) - v(o1n_j)
meas tran dn0 find d_new at=14.75u
meas tran dn8 find d_new at=46.75u
meas tran do0 find d_old at=14.75u
meas tran do8 find d_old at=46.75u
meas tran xh0 find x2_nh at=14.75u
meas tran xh8 find x2_nh at=46.75u
* edge order at one phi1 end: ph1e, then ph1 (and o1 leaving), then ph2
meas tran t_e when v(ph1e)=vh fall=1 from=40.9u
meas tran t_1 when v(ph1)=vh fall=1 from=40.9u
meas tran t_2 when v(ph2)=vh rise=1 from=40.9u
meas tran t_x when x1_j=0.3 fall=1 from=40.9u
* the step int2 would take from o1's jump if it sampled after it: c2 * (-0.6 V);
* a fraction of 1 means int2 follows o1 wholly, 0 that it ignores the jump
let jump_step = 0.625*(-0.6)
let new_dstep_mv = 1e3*(dn8 - dn0)/8
let old_dstep_mv = 1e3*(do8 - do0)/8
let new_dstep_frac = (dn8 - dn0)/8/jump_step
let old_dstep_frac = (do8 - do0)/8/jump_step
let hold_step_mv = 1e3*(xh8 - xh0)/8
let lead_ph1e_ns = 1e9*(t_1 - t_e)
let o1_half_after_ph1_ns = 1e9*(t_x - t_1)
let gap_ph2_ns = 1e9*(t_2 - t_1)
echo "new_dstep_mv = $&new_dstep_mv"
echo "new_dstep_frac = $&new_dstep_frac"
echo "old_dstep_mv = $&old_dstep_mv"
echo "old_dstep_frac = $&old_dstep_frac"
echo "hold_step_mv = $&hold_step_mv"
echo "lead_ph1e_ns = $&lead_ph1e_ns"
echo "o1_half_after_ph1_ns = $&o1_half_after_ph1_ns"
echo "gap_ph2_ns = $&gap_ph2_ns"
.endc
.end
