* One-bit DAC bottom-plate switches for one Cfb pair
.subckt dac1b y yb ph1 ph1b ph2 ph2b vcm bp bn vdd vss

* phi1: both plates to vcm
* 1u/2u TG: 5 kohm worst into 1 pF, 5 ns
XMnp1 bp ph1 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpp1 bp ph1b vcm vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnn1 bn ph1 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpn1 bn ph1b vcm vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phi2: bp to vdd for y = 1, to vss for y = 0
* Data device on the rail side, phase device on the plate, so the plate
* moves only on the phase edges and y may change during phi1.
XMpu_bp bp_up yb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpc_bp bp ph2b bp_up vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnd_bp bp_dn yb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnc_bp bp ph2 bp_dn vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phi2: bn the opposite way
XMpu_bn bn_up y vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpc_bn bn ph2b bn_up vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnd_bn bn_dn y vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnc_bn bn ph2 bn_dn vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dac1b
