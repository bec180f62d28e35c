ls_up and ls_dn: delays and static current
* cells: ls_up ls_dn
* post: python3 -m meas.rails ls.raw --start 0.15e-6
.options method=gear reltol=1e-4

Vdd vdd 0 PWL(0 0 0.1u {vdd})
Vddd vddd 0 PWL(0 0 0.1u {vddd})
Vss vss 0 0

* sequencer output at vddd levels, 5 ns edges through 1 kohm
Va as 0 PWL(0 0 0.2u 0 0.205u {vddd} 0.6u {vddd} 0.605u 0 1.0u 0 1.005u {vddd} 1.6u {vddd} 1.605u 0 2.4u 0)
Ra as a 1k

Xup a y vddd vdd vss ls_up
* clkgen input or testmux gates and wire
Cy y 0 50f
Xdn y z vddd vdd vss ls_dn
* standard-cell input and wire
Cz z 0 20f

.control
set num_threads=1
* every node, for the rail excursions of meas/rails.py
save all
tran 0.1n 2.4u
let vdd_final = v(vdd)[length(v(vdd))-1]
let vddd_final = v(vddd)[length(v(vddd))-1]
let vh = vdd_final/2
let vl = vddd_final/2
meas tran tup_r trig v(a) val=vl rise=2 targ v(y) val=vh rise=2
meas tran tup_f trig v(a) val=vl fall=1 targ v(y) val=vh fall=1
meas tran tdn_r trig v(y) val=vh rise=2 targ v(z) val=vl rise=2
meas tran tdn_f trig v(y) val=vh fall=1 targ v(z) val=vl fall=1
meas tran y_hi find v(y) at=1.5u
meas tran y_lo find v(y) at=2.3u
meas tran z_hi find v(z) at=1.5u
meas tran z_lo find v(z) at=2.3u
* charge of one up and down, from which the 250 kHz clock's mean current follows
meas tran qvdd integ i(vdd) from=0.15u to=0.95u
meas tran qvddd integ i(vddd) from=0.15u to=0.95u
meas tran ih avg i(vdd) from=1.3u to=1.55u
meas tran il avg i(vdd) from=2.0u to=2.35u
meas tran idh avg i(vddd) from=1.3u to=1.55u
meas tran idl avg i(vddd) from=2.0u to=2.35u
let up_rise_ns = tup_r*1e9
let up_fall_ns = tup_f*1e9
let dn_rise_ns = tdn_r*1e9
let dn_fall_ns = tdn_f*1e9
let static_vdd_na = 1e9*max(abs(ih), abs(il))
let static_vddd_na = 1e9*max(abs(idh), abs(idl))
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "dn_rise_ns = $&dn_rise_ns"
echo "dn_fall_ns = $&dn_fall_ns"
echo "y_high_v = $&y_hi"
echo "y_low_v = $&y_lo"
echo "z_high_v = $&z_hi"
echo "z_low_v = $&z_lo"
let idd_250k_ua = -qvdd*250e3*1e6
let iddd_250k_ua = -qvddd*250e3*1e6
echo "idd_250k_ua = $&idd_250k_ua"
echo "iddd_250k_ua = $&iddd_250k_ua"
echo "static_vdd_na = $&static_vdd_na"
echo "static_vddd_na = $&static_vddd_na"
set filetype=binary
write ls.raw
.endc
.end
