# tisra-sigma

tisra-sigma is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator
for housekeeping measurements on a power-management chip. It runs from a 3.0 to 3.6 V supply over
−40 to 85 C on IHP SG13G2 (`sg13_hv` MOS, `cap_cmim`, `rhigh`), at a 250 kHz clock with a 1 kHz band
(OSR 125). Full scale is a differential input equal to VDD, so the ones density is (1 + Vdiff/VDD)/2 and
every code is ratiometric. The first integrator uses correlated double sampling, and there is no buffered
common-mode reference: VDD and ground are the only low-impedance references, and vcm comes from a
high-impedance `rhigh` divider decoupled by `cap_cmim`. A production test mode and a SystemVerilog
sequencer count ones over fixed windows for the tester.

```
 inp,inn ─►┌────────┐ vip,vin ┌──────────────┐ o1p,o1n ┌─────────┐ o2p,o2n ┌────────┐ yc ┌──────┐ y
 q3,vcm,q1►│testmux │────────►│ int1_cds     │────────►│ int2    │────────►│ cmp_sa │───►│ls_dn │───► tisra_seq
           └───▲────┘         │ ota_fc + CDS │         │ ota_fc  │         │ + SR   │    └──────┘    (vddd):
               │ tm[1:0]      │ dac1b        │◄── yc ──│ dac1b   │◄── yc ──┤ latch  │                steps tm,
 ┌─────────┐ q1,vcm,q3        └──────▲───────┘         └────▲────┘         └───▲────┘                mod_rst,
 │ vcm_div │── vcm (CMFB, CDS and top-plate reference) ─────┘                  │                     counts y
 └─────────┘  ┌──────┐ ibias1, ibias2 ─► ota_fc ×2   ┌────────┐ ph1, ph1e, ph1l, ph2, ph2e, phc, rst_r (+ bars)
              │ bias │                               │ clkgen │◄── ls_up ×4 ◄── clk, rst, tm0, tm1 (vddd)
              └──────┘                               └────────┘
```

## Results

int1_cds, the CDS first integrator with its OTA and DAC switches, is drawn (`layout/int1_cds.py`,
`docs/int1_cds_layout.png`, 149 × 267 µm) and passes DRC and LVS; every bench that holds it simulates its
extracted netlist, and the other blocks are schematics without wire loads (signoff's report calls such a
mixed run "on the schematic"). Every figure below is from CI's run of `.ci/run` on a clean clone of a572d13
(`signoff run -j 10`, whose report, build/signoff/tisra_sigma/report.json, and spec/values.csv are the
record), on the circuits of this commit, except where the last column names another run. Each row that is
not met or not built stands in `signoff/pending` with its reason.

| row | limit | figure | corners | view | run |
|---|---|---|---|---|---|
| offset (mean ± 3σ, 30 samples) | ±0.5 mV | missed: −1.85 to +1.88 mV tt, −1.72 to +1.73 mV slow, −1.92 to +1.91 mV fast | tt, slow, fast | extracted int1 core | CI at ac782de (drift from cycle 4 to 12 after the release) |
| pm_int1 (each phase, phases held) | ≥ 55° | 93.1° / 90.2° tt, 93.0° / 90.3° slow, 93.0° / 89.9° fast | tt, slow, fast | extracted int1 core | CI at a572d13 (both configurations) |
| settling | ≤ 0.05 % | 2.5e-4 % tt, 2.1e-4 % slow, 6.7e-4 % fast | tt, slow, fast | extracted int1 core | CI at a572d13 |
| count_tt (windows 0 to 3) | ±2 counts | 0, +1, 0, 0 (64, 97, 32, 80 against 64, 96, 32, 80) | tt | extracted int1 core | CI at a572d13 |
| count (windows 0 to 2) | ±3 counts | tt 0, +1, 0; slow 0, +1, +1 (64, 97, 33); fast 0, +1, 0 (64, 97, 32) | tt, slow, fast | extracted int1 core | CI at a572d13 |
| idd | ≤ 100 µA at tt | 69.5 to 69.6 µA (46.6 µA at slow, 99.4 to 99.5 µA at fast, not judged) | tt | extracted int1 core | CI at a572d13 |
| sndr_model | ≥ 76 dB at slow | met: 83.84 dB at slow (83.18 dB tt, 82.99 dB fast, not judged) | slow | model (parameters from block decks at the corner: extracted int1 core, other blocks schematic) | CI at a572d13 |
| model_agree | ±2 counts | not built: the model exists, but the count windows do not run it yet, so they print no model_diff | all | model | none |
| snr_peak (stretch) | ≥ 80 dB | 85.41 dB slow (at −2 dBFS), 84.59 dB tt, 84.86 dB fast | tt, slow, fast | model | CI at a572d13 |
| noise (stretch, an estimate from .noise) | ≤ 2 µV/√Hz | 0.68 tt, 0.60 slow, 0.75 fast | tt, slow, fast | schematic | CI at a572d13 |
| pm_int2 (each phase) | ≥ 45° | 78.7° tt, 80.1° slow, 77.0° fast (lower phase) | tt, slow, fast | schematic | CI at a572d13 |
| pm_cmfb (both OTAs, each phase) | ≥ 45° | 86.0° tt, 86.0° slow, 86.0° fast (lowest of four) | tt, slow, fast | schematic | CI at a572d13 |
| startup (ramps of 1 µs and 1 ms) | ≥ 0.25 µA | 1.06 µA tt, 0.70 µA slow, 1.52 µA fast | tt, slow, fast | schematic | CI at a572d13 |
| seq_bench, seq_reset | 0 | met: 0 failed checks of 272, 0 unknown output bits after reset | none (Icarus) | RTL with the ideal model | CI at a572d13 |
| flow_setup, flow_hold, flow_drc | ≥ 0 ns, 0 | met: setup slack 1898.1 ns (slow), hold slack 0.126 ns (fast; 0.373 ns slow), 0 violations; the 15 KLayout density rules, which a block alone can not meet before chip fill, are printed apart | slow and fast Liberty, 5 % derate | routed (stock OpenROAD flow) | CI at d7bb377 (SDC with y's 5 ns minimum) |

Each count window's sequencer count equals y counted in ngspice over the same decisions. A window costs
about 205,000 time points and 2900 to 3000 s of a shared core (docs/failures.md), against the 20 minutes
aimed at. Without a row: int1's transfer (`benches/int1tf.sp`, the late phase ph1l) gives a gain error of
+0.051 % and a bow of 0.10 mV at the input at slow (schematic of int1_cds, an earlier run); int2's
bottom-plate sampling takes under 1e-6 of o1's movement in the gap (`benches/blocks/int2_sample.sp`,
schematic, an earlier run); the extracted core's p/n stray differences are below 0.07 fF on n0, vg, int and
the Cin bottoms (`meas/strays.py`, printed by CI's offset runs). The clock generator's, the level shifters'
and the comparator's nodes leave the rails by up to 0.92 V, 0.53 V and 0.37 V on their block benches
(`meas/rails.py`; design review R3-1, not met).

## Two commands on a fresh machine

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice 45,
Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` (the sequencer's flow), Python 3 with pytest, gdstk
and matplotlib (the datasheet's plots), and the IHP SG13G2 kit under `$PDK_ROOT`.

    make main     # the whole modulator at typical, its four windows side by side: prints their counts
    make test     # the measurement tests (pytest)

`make main` builds the drawn int1 core (KLayout and gdstk) and runs the count bench under `signoff sim`
at the typical corner, one run a window, four side by side; it prints, for each window, the sequencer's
count, y counted in ngspice and the ideal, then `err_counts` and `idd_ua`. Each window takes about 50
minutes of a core. The same four runs in CI at a572d13 printed:

    window 0: sequencer count 64, counted in ngspice 64, ideal 64    err_counts = 0   idd_ua = 69.463
    window 1: sequencer count 97, counted in ngspice 97, ideal 96    err_counts = 1   idd_ua = 69.573
    window 2: sequencer count 32, counted in ngspice 32, ideal 32    err_counts = 0   idd_ua = 69.571
    window 3: sequencer count 80, counted in ngspice 80, ideal 80    err_counts = 0   idd_ua = 69.472

(`make main` itself, which runs the same bench at the same corner, was not run on a clean clone of this
commit.) The sign-off itself is `make signoff` (or `.ci/run`, which CI calls on a clean clone). Only a last
line of SIGNOFF PASS is signed off. While rows of the specification stand in `signoff/pending`, the verdict
is SIGNOFF OPEN.

## How it works

One period is 4 µs. Each phase has an early copy that falls about 6 ns before it, and ϕ1 a late copy
(ph1l) that falls about 5 ns after it; ϕ2 begins about 14 ns after ph1l falls. While `clk` is high the
circuit is in ϕ1: the first integrator samples the input on
Cin1 against vcm, discharges Cfb1 to vcm, and stores its OTA's input offset on Ccds; its output is held by
Chold3 and Chold4 between the OTA output and input. In ϕ2 (`clk` low) the charges of Cin1 and Cfb1 move
into Cint1 through a summing node n0 = vcm + vg(ϕ2) − vg(ϕ1), so the offset and 1/f noise of the OTA cancel.
n0 is freed first (early ϕ1), then vg (the Chold switches, ϕ1), then the bottom plates (input and DAC
switches, late ϕ1). The second integrator samples o1 on its bottom plates in ϕ1 (its top plates leave vcm
on the early phase) and transfers in ϕ2. The comparator strobes when ϕ2 ends, and its
SR latch holds y through the next ϕ2. Both DACs switch the bottom plates of their Cfb to VDD or ground by
y in ϕ2. y = 1 means that x2 ≥ 0, which on average means inp > inn.

| coefficient | value | capacitors |
|---|---|---|
| a1 = b1 (int1) | 0.2 | Cin1 = Cfb1 = 4 Cu = 1 pF, Cint1 = 20 Cu = 5 pF (Cu = 250 fF) |
| c2 (int2) | 0.625 | Cin2 = 1.0 pF, Cint2 = 1.6 pF |
| b2 (int2) | 0.25 | Cfb2 = 0.4 pF |

`rst` from the sequencer is taken by clkgen at a falling edge of `clk` and released as `rst_r` at the next
rising edge. While `rst_r` is high both integrating capacitors are shorted and the comparator holds y = 0.
If the sequencer drops `mod_rst` at posedge k, the first decision is strobed at posedge k+2 and the
sequencer counts the y it samples at posedges k+3 to k+130.

### Ports of tisra_mod

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V analog supply and ground |
| vddd | supply | 1.08 to 1.32 V supply of the sequencer and of the low side of the level shifters |
| inp, inn | in | differential input, full scale ±VDD |
| clk | in | 250 kHz clock at vddd levels |
| rst | in | modulator reset at vddd levels (the sequencer's mod_rst) |
| tm0, tm1 | in | test mode at vddd levels |
| y | out | decision at vddd levels |

| tm1 tm0 | input |
|---|---|
| 00 | inp, inn (normal mode) |
| 01 | both inputs at vcm (u = 0) |
| 10 | q3, q1 of the divider (u = +½) |
| 11 | q1, q3 (u = −½) |

### The sequencer

`rtl/tisra_seq.sv` runs on vddd. After `rst_n` it holds the modulator in reset for 8 clocks and then
lets it run in normal mode (tm = 00). A rising edge of `start` runs four windows: tm = 01, 10, 11 and 00.
Each window holds `mod_rst` for 8 clocks, counts y over the 128 decisions from posedge k+3, and presents
`count` and `win` with a one-clock `valid`. After the fourth window `done` is set and the modulator keeps
running in normal mode. A tester may begin at a later window: `start` reads the input `first[1:0]`, and
the windows from there to the fourth run in the same order with the same latency; the count bench uses it
to run one window a simulation.

## Repository

| folder | content |
|---|---|
| `spice/` | one block a file: ota_fc, bias, int1_cds, int2, dac1b, vcm_div, testmux, cmp_sa, clkgen, ls_up, ls_dn, tisra_mod |
| `layout/` | the drawn int1 core: `int1_cds.py` places the kit's PCells (made by KLayout) and wires them with gdstk (`make layout`) |
| `sizing/` | gm/ID sweeps of `sg13_hv_nmos` and `sg13_hv_pmos` and the OTA and bias sizing (`make sizing`) |
| `benches/` | one plain ngspice deck a row of the specification, and `benches/blocks/` for block decks run by hand |
| `meas/` | the measurements that the benches' post scripts run, with their tests in `tests/` |
| `rtl/` | the sequencer, its d_cosim wrapper, and in `rtl/tb/` its reset test and self-checking bench around the model (`make -C rtl seq`) |
| `model/` | the real-number model `tisra_model.sv`, its bench `python3 -m model.run` (block decks at the corner give its parameters; SNDR and peak SNR in Icarus) and `python3 -m model.window` (one count window on the model) |
| `flow/` | the sequencer through the stock OpenROAD flow on ihp-sg13g2, slow and fast corners with a 5 % derate (`make flow`) |
| `signoff/` | the configurations (tisra_sigma: the rows; int1_core: the drawn core), the copies of the locked limits, and `pending` |
| `docs/` | the datasheet (`datasheet.md`, its plots made by `docs/plots.py`, `make datasheet`), the review table (`review.md`) and the design failures met (`failures.md`) |

## Status

int1_cds is drawn and signed off alone (`signoff/int1_core.toml`: DRC, LVS, pm_int1 on its extracted
netlist); the other blocks are schematics. The whole modulator's count windows run to their ends at tt, slow
and fast and meet count_tt, count and idd; a window costs about 50 minutes of a core. The real-number model
meets sndr_model from parameters that block decks give at each corner, and the sequencer passes its
self-checking bench, its reset test and the stock OpenROAD flow. The offset row fails on the committed
drawing of the int1 core; a redraw that meets it at all three corners, and a clock generator within its
rails, are on branches, because with either of them some count windows stop on a NaN solution at isolated
points (docs/failures.md; `count-stops` in signoff/pending). `signoff/pending` lists each row that is not
met or not built, and each part of the specification still to come (the model's agreement with the
count windows, the second circuit fault, the crossings, the rail excursions of R3-1). `docs/datasheet.md`
is the datasheet; `docs/review.md` holds the review table and `docs/failures.md` each design failure met
so far.
