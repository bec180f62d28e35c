model cmp: cmp_sa offset and hysteresis from a slow triangle at its inputs
* strobe every 1 us; the differential input ramps from -0.41 mV to +0.39 mV over 40 strobes
* and back, 20 uV a strobe, never exactly 0 at a strobe; meas/model_params.py takes the trip
* points up and down.
.options method=gear reltol=1e-4

Vdd vdd 0 PWL(0 0 0.5u {vdd})

* common mode at vcm, as int2's outputs; 10 kohm and 0.5 pF stand for int2
Vd diff 0 PWL(0 -0.41m 3u -0.41m 43u 0.39m 46u 0.39m 86u -0.41m)
Bp ps 0 V = v(vdd)/2 + v(diff)/2
Bn ns 0 V = v(vdd)/2 - v(diff)/2
Rp ps inp 10k
Rn ns inn 10k
Cp inp 0 0.5p
Cn inn 0 0.5p

* strobe (rising phc) at 1 us + k * 1 us
Vphc phcs 0 PULSE(0 {vdd} 1u 2n 2n 0.496u 1u)
Rphc phcs phc 1k
Vrst rsts 0 PWL(0 {vdd} 0.9u {vdd} 0.902u 0)
Rrst rsts rst_r 1k

Xdut inp inn phc rst_r y yb vdd 0 cmp_sa
Cy y 0 120f
Cyb yb 0 120f

.control
set num_threads=1
save v(phc) v(y) v(inp) v(inn)
tran 1n 88u 0 5n
let vdiff = v(inp) - v(inn)
let phc = v(phc)
let y = v(y)
set wr_singlescale
set wr_vecnames
wrdata cmp.txt phc y vdiff
.endc
.end
