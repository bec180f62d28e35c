* Two-phase non-overlapping clock generator with early phases and reset retiming

* logic inverter
.subckt clkgen_inv a y vdd vss
XMn y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp y a vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends clkgen_inv

* phase driver, 0.45 pF in under 5 ns
.subckt clkgen_drv a y vdd vss
XMn y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp y a vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends clkgen_drv

.subckt clkgen_nor2 a b y vdd vss
XMna y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* series pull-up, twice the inverter width
XMpa m a vdd vdd sg13_hv_pmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMpb y b m vdd sg13_hv_pmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends clkgen_nor2

.subckt clkgen_nor3 a b c y vdd vss
XMna y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnc y c vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpa m1 a vdd vdd sg13_hv_pmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMpb m2 b m1 vdd sg13_hv_pmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMpc y c m2 vdd sg13_hv_pmos w=2.4u l=0.45u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends clkgen_nor3

* delay cell, non-inverting, both edges about 5 ns later
* Long-channel inverters make the delay: no slow RC ramp drives a gate, each edge is
* about 4 ns, and the delay follows the process little (mobility only, no threshold).
.subckt clkgen_dly a y vdd vss
* 4u channels: about 2.6 ns a stage into the next stage's gate
XMn1 m a vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1 m a vdd vdd sg13_hv_pmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMn2 y m vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2 y m vdd vdd sg13_hv_pmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends clkgen_dly

* static latch, transparent while en is high
.subckt clkgen_latch d en enb q vdd vss
XMn1 d en x vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1 d enb x vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xi1 x qb vdd vss clkgen_inv
Xi2 qb q vdd vss clkgen_inv
XMn2 q enb x vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2 q en x vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends clkgen_latch

.subckt clkgen clk rst ph1 ph1b ph1e ph1eb ph1l ph1lb ph2 ph2b ph2e ph2eb phc rst_r rst_rb vdd vss
* Each phase has three falling edges, about 5 ns apart: early (e), main, late (l).
* They rise together. The early phase frees n0 first, the main phase the Chold
* switches, the late phase int1's input and DAC switches, so n0, then vg, then the
* bottom plates are frozen. The other side starts 10 ns after the late phase is off.

* clock input
Xic0 clk cb vdd vss clkgen_inv
Xic1 cb c vdd vss clkgen_inv

* non-overlap core, each side waits for the other's late phase
Xs1 cb f2 s1 vdd vss clkgen_nor2
Xs2 c f1 s2 vdd vss clkgen_nor2

* phase 1
Xe1a s1 e1n vdd vss clkgen_inv
Xe1b e1n e1 vdd vss clkgen_inv
Xd1 s1 s1d vdd vss clkgen_dly
Xd1l s1d s1dd vdd vss clkgen_dly
Xl1a s1 s1d l1n vdd vss clkgen_nor2
Xl1b l1n l1 vdd vss clkgen_inv
Xk1a s1 s1dd k1n vdd vss clkgen_nor2
Xk1b k1n k1 vdd vss clkgen_inv
Xo1e e1n ph1e vdd vss clkgen_drv
Xo1eb e1 ph1eb vdd vss clkgen_drv
Xo1 l1n ph1 vdd vss clkgen_drv
Xo1b l1 ph1b vdd vss clkgen_drv
Xo1l k1n ph1l vdd vss clkgen_drv
Xo1lb k1 ph1lb vdd vss clkgen_drv
* the gap is timed from the loaded late phase
Xf1a ph1l f1a vdd vss clkgen_dly
Xf1b f1a f1 vdd vss clkgen_dly

* phase 2 (no late phase: nothing in phase 2 needs it)
Xe2a s2 e2n vdd vss clkgen_inv
Xe2b e2n e2 vdd vss clkgen_inv
Xd2 s2 s2d vdd vss clkgen_dly
Xl2a s2 s2d l2n vdd vss clkgen_nor2
Xl2b l2n l2 vdd vss clkgen_inv
Xo2e e2n ph2e vdd vss clkgen_drv
Xo2eb e2 ph2eb vdd vss clkgen_drv
Xo2 l2n ph2 vdd vss clkgen_drv
Xo2b l2 ph2b vdd vss clkgen_drv
Xf2a ph2 f2a vdd vss clkgen_dly
Xf2b f2a f2 vdd vss clkgen_dly

* reset retiming
* rst is taken at clk falling; its release waits for phase 1 to begin, so the
* integrators are let go only after the last phase 2 switch is open
Xam rst c cb am vdd vss clkgen_latch
Xas am cb c ra vdd vss clkgen_latch
Xbm ra l1n l1 bm vdd vss clkgen_latch
Xbs bm l1 l1n rb vdd vss clkgen_latch
Xrn ra rb rn vdd vss clkgen_nor2
Xrr rn rr vdd vss clkgen_inv
Xor rn rst_r vdd vss clkgen_drv
Xorb rr rst_rb vdd vss clkgen_drv

* comparator strobe
* rst_q keeps phc low until a whole phase 2 has passed after release, so the first
* strobe after reset ends a transfer and does not come at the release itself. It is
* retimed at clk falling and then passed in phase 2, which both avoid racing clk rising.
Xcm rr c cb cm vdd vss clkgen_latch
Xcs cm cb c rc vdd vss clkgen_latch
* taken from the loaded phase output, so the strobe follows the real phase 2 edge;
* the latch opens a little after ph2 is high, so rst_q can't fall ahead of it
Xp2a ph2 p2b vdd vss clkgen_inv
Xp2b p2b p2d vdd vss clkgen_inv
Xq rc p2d p2b rst_q vdd vss clkgen_latch
Xpc ph2 rr rst_q pc0 vdd vss clkgen_nor3
Xpc1 pc0 pc1 vdd vss clkgen_inv
* two 2.6 ns stages: phc rises about 5 ns after ph2 is off, so the comparator strobes
* only once the phase 2 switches are open
Xpc2 pc1 pc2 vdd vss clkgen_dly
Xpc3 pc2 phc vdd vss clkgen_inv
.ends clkgen
