# tisra-sigma datasheet

tisra-sigma is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator
for housekeeping measurements on a power-management chip, built on IHP SG13G2 (`sg13_hv` MOS, `cap_cmim`,
`rhigh`). It converts a differential input from DC to 1 kHz at a 250 kHz clock, an oversampling ratio of
125. Full scale is a differential input equal to VDD, so the density of ones is (1 + Vdiff/VDD)/2 and every
code is ratiometric to the supply. There is no trim.

The first integrator uses correlated double sampling (CDS), so the offset and 1/f noise of its OTA are
sampled in ϕ1 and cancelled in ϕ2. There is no buffered common-mode reference. VDD and ground are the only
low-impedance references, and vcm comes from a high-impedance `rhigh` divider decoupled by `cap_cmim`. A
production test mode applies three known inputs from that divider, and a SystemVerilog sequencer counts the
ones of each window for the tester. A real-number SystemVerilog model, whose parameters come from block
simulations at the same corner, gives the long records (spectra, SNDR) that are too long for transistors.

The decimation filter is not part of this IP.

## Block diagram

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

| coefficient | value | capacitors |
|---|---|---|
| a1 = b1 (int1) | 0.2 | Cin1 = Cfb1 = 4 Cu = 1 pF, Cint1 = 20 Cu = 5 pF (Cu = 250 fF) |
| c2 (int2) | 0.625 | Cin2 = 1.0 pF, Cint2 = 1.6 pF |
| b2 (int2) | 0.25 | Cfb2 = 0.4 pF |

With b2 = 2·b1·c2 the noise transfer function is (1 − z⁻¹)². One clock period is 4 µs. While `clk` is
high the circuit is in ϕ1 (sampling and CDS), and while it is low in ϕ2 (charge transfer). The comparator
strobes at the end of ϕ2 and its SR latch holds the decision through the next ϕ2. y = 1 means that the
second integrator's output is at or above zero, which on average means inp > inn.

## Pins

The analog macro is `tisra_mod`. Its logic-level pins are at vddd levels.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V analog supply and ground |
| vddd | supply | 1.08 to 1.32 V supply of the sequencer and of the low side of the level shifters |
| inp, inn | in | differential input, full scale ±VDD |
| clk | in | 250 kHz clock |
| rst | in | modulator reset (the sequencer's mod_rst) |
| tm0, tm1 | in | test mode |
| y | out | decision, one a clock |

## Operating conditions and corners

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| vddd | 1.08 | 1.20 | 1.32 | V |
| ambient temperature | −40 | 27 | 85 | °C |
| clock | | 250 | | kHz |
| signal band | DC | | 1 | kHz |
| differential input | −VDD | | +VDD | V |

Every figure below is taken at the three corners of the specification. The corners combine process, supply
and temperature so that each extreme is reached.

| corner | MOS | VDD | vddd | temperature | resistors, capacitors | stresses |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.20 V | 27 °C | typical | |
| slow | ss | 3.0 V | 1.08 V | −40 °C | worst case | headroom, bias, settling |
| fast | ff | 3.6 V | 1.32 V | 85 °C | best case | phase margin, injection, current |

The crossings that the ranges allow beyond these three corners (slow and hot, fast at low supply, sf and fs
cold, passives against transistors) have a make target on the block benches but have not been run on
these circuits (see Pending).

## Performance

Every figure in the table below comes from CI's `.ci/run` on a clean clone of a572d13 (`signoff run -j 10`;
its report and spec/values.csv are the record), on the circuits, RTL and model of this document, except
the flow rows, which come from `.ci/run` on a clean clone of d7bb377 (`signoff run -j 24`), whose SDC gives y its 5 ns
minimum, and the offset row, which comes from `.ci/run` on a clean clone of ac782de (`signoff run -j 16`), whose
offset bench compares the drift from cycle 4 to cycle 12 after the release instead of 4 to 20.


The view says what was simulated. "Extracted int1 core" means that the int1_cds core (OTA, CDS network,
switches and DAC) is the netlist extracted from its drawn layout and every other block is a schematic;
sign-off calls such a mixed run "on the schematic". Rows marked stretch are printed and gate nothing.

| row | specification's limit | figure | corners | view | run | status |
|---|---|---|---|---|---|---|
| offset, mean ± 3σ of 30 fixed-seed mismatch samples | ±0.5 mV | −1.85 to +1.88 mV tt, −1.72 to +1.73 mV slow, −1.92 to +1.91 mV fast | tt, slow, fast | extracted int1 core | CI at ac782de (drift from cycle 4 to 12 after the release) | missed |
| pm_int1, each phase with the phase held | ≥ 55° | 93.1° / 90.2° tt, 93.0° / 90.3° slow, 93.0° / 89.9° fast | tt, slow, fast | extracted int1 core | CI at a572d13 | met |
| settling at the end of charge transfer | ≤ 0.05 % | 2.5e-4 % tt, 2.1e-4 % slow, 6.7e-4 % fast | tt, slow, fast | extracted int1 core | CI at a572d13 | met |
| count_tt, windows 0 to 3 | ±2 counts | 0, +1, 0, 0 (64, 97, 32, 80 against 64, 96, 32, 80) | tt | extracted int1 core | CI at a572d13 | met |
| count, windows 0 to 2 | ±3 counts | tt 0, +1, 0; slow 0, +1, +1 (64, 97, 33); fast 0, +1, 0 (64, 97, 32) | tt, slow, fast | extracted int1 core | CI at a572d13 | met |
| idd, supply current from VDD | ≤ 100 µA at tt | 69.5 to 69.6 µA tt (46.6 µA slow, 99.4 to 99.5 µA fast, not judged) | tt | extracted int1 core | CI at a572d13 | met |
| sndr_model, SNDR at −6 dBFS in 1 kHz | ≥ 76 dB at slow | 83.84 dB slow (83.18 dB tt, 82.99 dB fast, not judged) | slow | model, parameters from the extracted int1 core and schematics | CI at a572d13 | met |
| model_agree, model against transistors | ±2 counts | not built: the count windows do not run the model yet | tt, slow, fast | model and extracted int1 core | none | not built |
| snr_peak (stretch) | ≥ 80 dB | 85.41 dB slow, 84.59 dB tt, 84.86 dB fast | tt, slow, fast | model, parameters from the extracted int1 core and schematics | CI at a572d13 | met |
| noise (stretch), input-referred in band, an estimate from .noise | ≤ 2 µV/√Hz | 0.68 tt, 0.60 slow, 0.75 fast | tt, slow, fast | schematic | CI at a572d13 | met |
| pm_int2, each phase | ≥ 45° | 78.7° tt, 80.1° slow, 77.0° fast (lower phase) | tt, slow, fast | schematic | CI at a572d13 | met |
| pm_cmfb, both OTAs, each phase | ≥ 45° | 86.0° tt, 86.0° slow, 86.0° fast (lowest of four) | tt, slow, fast | schematic | CI at a572d13 | met |
| startup, bias current 100 µs after VDD ramps of 1 µs and 1 ms | ≥ 0.25 µA | 1.06 µA tt, 0.70 µA slow, 1.52 µA fast | tt, slow, fast | schematic | CI at a572d13 | met |
| seq_bench, failed checks of the sequencer's bench | 0 | 0 | no analog corner | RTL in Icarus | CI at a572d13 | met |
| seq_reset, unknown outputs after reset | 0 | 0 | no analog corner | RTL in Icarus | CI at a572d13 | met |
| flow_setup, worst setup slack | ≥ 0 ns | 1898.1 ns (slow) | slow and fast Liberty, 5 % derate | routed | CI at d7bb377 | met |
| flow_hold, worst hold slack | ≥ 0 ns | 0.126 ns fast (0.373 ns slow) | slow and fast Liberty, 5 % derate | routed | CI at d7bb377 | met |
| flow_drc, routing and DRC violations | 0 | 0 (the KLayout density rules are reported apart, see Sequencer) | slow and fast Liberty | routed | CI at d7bb377 | met |

The count windows run the whole modulator as transistors with the sequencer in `d_cosim`, one window a run,
from a VDD ramp. In every window of CI at a572d13 the sequencer's count equalled y counted in ngspice over
the same 128 decisions. A window costs about 205,000 time points and 2900 to 3000 s of a shared core.

Three measurements have no row. int1's transfer at slow gives a gain error of +0.051 % and a bow of
0.10 mV referred to the input (schematic of int1_cds, an earlier run of its transfer bench). int2's
bottom-plate sampling takes under 1e-6 of o1's movement in the non-overlap gap (schematic, an earlier run).
The p/n stray differences of the extracted core are below 0.07 fF on n0, vg, int and the Cin bottoms
(printed by the offset runs of CI at a572d13).

## Plots

The three plots are made by `docs/plots.py` (`make datasheet`, which needs matplotlib) from a finished
sign-off run. It runs the
model again in Icarus with the parameters that the model run wrote, since the model and its noise seed are
deterministic, and it stops unless its SNDR at −6 dBFS and its peak SNR equal what that run printed. The
count plot reads each count run's `post.log` and its waveform record. The plots of this commit come from the
runs of CI at a572d13.

![Output spectrum at −6 dBFS](model_spectrum.png)

Output spectrum of the model at −6 dBFS and 255.6 Hz, 65,536 clocks with a Hann window, with the parameters
of the model bench at slow (model; parameters from the extracted int1 core and the schematics of the other
blocks). Its SNDR in the 1 kHz band is the sndr_model figure at slow in the table above. The power is given
per bin, so that a full-scale sine peaks at 0 dBFS.

![SNDR and SNR against input amplitude](model_sndr.png)

SNDR and SNR in 1 kHz against the input level, from the same model run, with the ideal loop at the same
VDD for comparison. The peak SNR lies near −2 dBFS. Above −4.5 dBFS the SNDR falls away from the SNR,
the difference being the harmonics in band.

![Count windows against the ideal](count_windows.png)

Ones counted so far in a window less the ideal share k(1 + u)/2 after decision k, and the sequencer's count
less the ideal 64(1 + u) at the end, for the ten count windows of CI at a572d13 (whole modulator:
extracted int1 core, other blocks schematic; the sequencer in d_cosim).

## Test mode

The test mode replaces the input with the taps of the vcm divider. The taps q1 and q3 carry no decoupling, so
each charges Cin1 through its own 100 kΩ within ϕ1, and the sampled value is the unloaded tap.

| tm1 tm0 | input | u | ideal count over 128 clocks |
|---|---|---|---|
| 00 | inp, inn (normal mode) | (inp − inn)/VDD | 64(1 + u) |
| 01 | both inputs at vcm | 0 | 64 |
| 10 | q3, q1 | +1/2 | 96 |
| 11 | q1, q3 | −1/2 | 32 |

From reset the ideal loop gives a count of 64(1 + u) or one more at these inputs.

## Sequencer

`tisra_seq` runs on vddd from one clock edge (posedge). After `rst_n` it holds the modulator in reset for 8
clocks and then lets it run in normal mode. A rising edge of `start` runs the windows from the one selected
by `first` to window 3, in order: tm = 01, 10, 11 and then 00. Each window holds `mod_rst` for 8 clocks,
counts y over the 128 decisions from the third posedge after the release, and presents `count` and `win`
with a one-clock `valid`. After window 3 `done` is set and the modulator keeps running in normal mode. In
production `first` is 0. A start that arrives during the idle reset or during a sequence is kept and runs
when the modulator is free.

| port | direction | width | description |
|---|---|---|---|
| clk | in | 1 | 250 kHz test clock, the modulator's clk |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | a rising edge runs the windows |
| first | in | 2 | window that start begins with |
| y | in | 1 | the modulator's decision |
| mod_rst | out | 1 | modulator reset (the modulator's rst) |
| tm | out | 2 | test mode (tm1, tm0) |
| count | out | 8 | ones of the last window, held until the next |
| win | out | 2 | number of the last window |
| valid | out | 1 | one clock with each new count |
| done | out | 1 | the last window has been reported |

If `start` is first sampled high at posedge s, the events of the first window are as follows. The next
window begins at the posedge of the previous valid, so a window takes 138 clocks (552 µs) and four take
552 clocks (2.208 ms).

| posedge | event |
|---|---|
| s | mod_rst and tm of the window set |
| s + 8 | mod_rst released (k = s + 8) |
| k + 2 | first decision strobed by the modulator |
| k + 3 to k + 130 | y sampled and counted |
| k + 130 | count, win and valid; the next window's mod_rst and tm set |

The modulator takes `rst` at a falling edge of `clk` and releases its integrators at the next rising
edge. While reset both integrating capacitors are shorted and y is held at 0, so the first transfer after
the release uses y = 0.

| constraint | value |
|---|---|
| clock period | 4 µs, with 1 ns of setup uncertainty and 0.05 ns of hold uncertainty |
| y | valid from 5 ns to 1 µs after clk rises |
| rst_n, start, first | valid from 20 ns to 1 µs after clk rises |
| mod_rst, tm | settled 100 ns before clk falls |
| count, win, valid, done | sampled by the tester 1 µs before the next rising edge of clk |
| derate | 5 % early and late on cell and net delays |

While the modulator runs, y changes 14.2 to 14.9 ns after clk rises at tt, 14.9 to 15.9 ns at slow and 13.7
to 14.3 ns at fast. These are every change of y after the release of mod_rst in the ten count windows of CI
at d7bb377 (whole modulator, int1 core from its extracted layout, the other blocks schematics; clk from
1 kΩ with 5 ns edges at vddd, y loaded with 20 fF), 709 changes in all, printed from their waveform
records by `make datasheet` (docs/plots.py with `meas.count.y_delays`). The crossings are not run; the
earliest change is expected with fast transistors, cold and at 3.6 V, below the fast corner's (85 °C).
y's minimum of 5 ns leaves room for it, and the flow times y's hold against that 5 ns at the sequencer's clk pin: where clk reaches
the modulator before the sequencer, that skew plus 5 ns must stay below y's earliest change.

When the modulator takes `mod_rst` at a falling edge of clk, it clears y to 0 shortly after that edge
(6.6 to 9.9 ns after clk falls over tt, slow and fast, in the six of those windows where y was 1 then), so
y then changes outside the window above. The sequencer does not count y in reset.

The sequencer goes through the stock OpenROAD flow of the kit with `sg13g2` standard cells, timed at the slow
(1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners in one run. Its slacks and violations are in the
table above. The routed block is 143.4 µm square, with 3847 µm² of cells at 34 % utilisation (the flow's floorplan log and final
report in CI at a572d13). The kit's KLayout deck flags
the global density and coverage rules of 15 layers over the block. These hold over a whole chip with its
fill, which a 143 µm block cannot meet alone, so they are reported on their own line and not counted as
violations. They must be met at chip level with the kit's fill (Design failures, section Sequencer flow).

## Supply current

The idd row gives the mean current from VDD over each count window, the whole modulator running. The
sequencer's current from vddd is not measured. The plan's split of the current at tt is below. It is a
budget, not a measured figure.

| block | budget at tt |
|---|---|
| int1 OTA | 50 µA |
| int2 OTA | 12 µA |
| bias | 6 µA |
| vcm divider (4 × 200 kΩ at 3.3 V) | 4.1 µA |
| clocks and level shifters | 5 µA |
| comparator | 1 µA |
| total | 78 µA (row: 100 µA) |

## Model

`model/tisra_model.sv` is a real-number model of the modulator that is clocked as the circuit is. Both
integrators sample in ϕ1 and transfer in ϕ2, so both delay. The architecture (section Loop and timing)
writes int2 without a delay,
but only the circuit's timing gives (1 − z⁻¹)² with b2 = 2·b1·c2 (Design failures, section Model). States
are differential and in units of VDD. At each falling edge of clk (the transfer), with f = +1 for y = 1 and
−1 for y = 0 from the last strobe,

    u'    = (u + (OFFSET_V + NOISE_V·g[n]) / VDD)·(1 + GAIN1) + bow(u)
    x1   += (a1·u' − b1·f − LEAK1·x1)·(1 − SETTLE1)
    x2   += (c2·x1_before − b2·f − LEAK2·x2)·(1 − SETTLE2)

where g[n] is a unit Gaussian from a fixed seed and x1_before is x1 ahead of this transfer. At each rising
edge (the strobe) y = 1 when x2·VDD ≥ CMP_OFFSET_V ∓ CMP_HYST_V/2, the sign by the previous decision. The
reset and its release follow the circuit's latency, so the model's window counts can be compared with the
transistors'. With no parameter set the model is the ideal loop, which gives 84.4 dB of SNDR at −6 dBFS.

The model bench (`model/run.py`) runs ngspice block decks at the corner and writes the parameters to
`model_parameters.json` in its run folder. It then runs the model in Icarus for 65,536 clocks after 512
settling clocks at nine input levels from −60 to −2 dBFS, with a coherent tone at 255.6 Hz, and prints SNDR at
−6 dBFS and the peak SNR. The values are those of the model bench at slow.

| parameter | made from | slow |
|---|---|---|
| VDD | the corner's supply | 3.0 V |
| LEAK1 | (Cin1 + Cfb1)/Cint1 over the DC gain of int1's OTA (81.07 dB) | 3.54e-5 |
| LEAK2 | (Cin2 + Cfb2)/Cint2 over the DC gain of int2's OTA (79.79 dB) | 8.96e-5 |
| SETTLE1 | int1's first transfer after reset, u = +1 with y = 0 | 2.13e-6 |
| SETTLE2 | int2's first transfer after reset, its DAC step alone | 5.25e-7 |
| OFFSET_V | int1's drift with both inputs at vcm, nominal devices, no mismatch | −38.2 µV |
| CMP_OFFSET_V | mid-point of cmp_sa's trips on a triangle of 20 µV a strobe | 2.9e-13 V |
| CMP_HYST_V | cmp_sa's trip up less trip down (−0.2 µV, taken as 0) | 0 |
| NOISE_V | input-referred noise over fs/2, an estimate from .noise (0.601 µV/√Hz) | 212.5 µV rms a sample |
| GAIN1, BOW1_V | int1's gain error and bow (not set, see Pending) | 0 |

The OFFSET_V of the model is the nominal circuit's, so the model does not show the mismatch offset of the
offset row.

## Pending

Each item below stands in the project's list of pending items under the same name, with its reason.

| item | state |
|---|---|
| offset | missed on the extracted int1 core as drawn in this commit. A redraw of channel 1 and the capacitor array drops met it at all three corners in a CI run on a clean clone of 2f25f89 (−0.454 to +0.322 mV worst, at fast), but with it some count windows stop with "timestep too small", so the redraw is not in the layout yet |
| int1_late_cint_switch | the planted CDS fault acts on the offset row, which fails without it, so it catches nothing until the redrawn core is in |
| model_agree | not built: the count windows do not run the model beside the transistors yet |
| model | the model's GAIN1 and BOW1_V stay at zero in the model bench, because their bench takes about 25 minutes a corner |
| run-time | a count window costs about 50 minutes of a shared core (see Performance) against the 20 minutes aimed at |
| reltol-check | window 1 at tt with reltol four times tighter is not run yet |
| crossings, DR-6 | the crossings of the block benches and the count windows at the sf and fs crossings are not run |
| faults | the second circuit fault, one that moves a figure of the model, is not built yet |
| DR-2 | the common-mode recovery run (about 18 ms of the int1 core at fast) has not been run on this circuit |
| R3-1 | nodes of clkgen, ls_up and cmp_sa leave the rails by up to 0.92 V, 0.53 V and 0.37 V on their block benches; the redesigns tried are not in the circuits yet |
| count-stops | the count windows stop with "timestep too small" at isolated points that move with any circuit change; the circuits of this commit run all ten windows |
