# Design review

The plan of tisra-sigma was reviewed before any circuit was drawn, and a second reading of the plan and
the specification followed. Each finding that held is a row below, with the test or run that covers it in
this project and its result as of the last run named in the row. Figures are from the schematic unless a
row names the extracted int1 core (drawn by layout/int1_cds.py, extracted by signoff).

## First review

| id | failing case | severity | fix | test or run | result |
|---|---|---|---|---|---|
| DR-1 | A Ccds pair charge-shared from VDD and ground leaves VDD·ΔC/4C of offset, about 1.2 mV σ at the input | binding row missed | one Ccds (8 Cu) a half, sampling vg against vcm in ϕ1, so n0 = vcm + vg(ϕ2) − vg(ϕ1) | offset row, 30 fixed-seed samples with cmim and MOS mismatch at each corner (`signoff run`) | on the first cut's schematic (earlier CI run): −0.16 to +0.15 mV at tt, −0.12 to +0.12 mV at slow, −0.25 to +0.24 mV at fast; on the extracted core missed: −1.92 to +1.91 mV (σ 0.56 to 0.63 mV at the three corners, CI's `signoff run` at a1bdd34), listed in `signoff/pending` with its suspect cause, the size of the n0 and vg strays (docs/failures.md) |
| DR-2 | n0 and the OTA inputs touch only capacitors in ϕ2, so injection and leakage walk their common mode towards a rail | function lost at 3.0 V | Cfb bottoms and tops to vcm in ϕ1 in both integrators; Cin's short stays floating | `make cm-recovery`: n0 and vg started at either rail, clock stopped 10 ms at the fast corner (85 C), then 2000 clocks; prints the ϕ2 input common-mode error | not run on this circuit: the bench (benches/cmrec.sp, meas/cmrec.py) is on the new phase ports and was checked on a 2 µs copy; its 18 ms run is listed in `signoff/pending` |
| DR-3 | p/n stray asymmetry on nets that swing is charge the CDS cannot see | binding row at risk | n0 nets stay at vcm; halves drawn mirrored, capacitor array common-centroid, p and n nets swapping tracks at the axis between vdd shields | `meas/strays.py` on the extracted core, printed beside the offset row (offset bench's post) | extracted int1 core: p − n of −0.049 fF (n0, 190 fF a side), +0.028 fF (vg), +0.002 fF (int), +0.070 fF (Cin bottoms) (`signoff sim ... offset --corner tt --samples 0`, which also gave vos −0.046 mV without mismatch); the 30-sample offset on the extracted core misses its row (DR-1): the p/n balance holds, but the strays' size does not |
| DR-4 | no comparator reset and no retimed reset, so the first decision was the comparator's offset and the window lost two decisions | count row missed by up to 3 | clkgen gives rst_r; cmp_sa holds y = 0 and blocks its strobe while rst_r; fixed latency (release at posedge k, count k+3 to k+130) | count bench: the sequencer's counts against y counted in ngspice over the same decisions (`meas/count.py`, the run fails if they differ) | shown in CI at 0db10c0: in all ten window runs the sequencer's count equals y counted in ngspice and the first window after the release counts from posedge k+3 (count_tt and count met); the cross-check is tested in tests/test_count.py |
| DR-5 | ls_dn as a single inverter on y made the sequencer count zeros | count row missed | ls_dn non-inverting; y = 1 when on average inp > inn | count rows: the +½ window above 64 and the −½ window below | shown in CI at 0db10c0: the +½ window counts 97 and the −½ window 32 or 33 at every corner |
| DR-6 | the d_cosim bridges drove 1.2 V at every corner, hiding a weak level shifter at 1.08 V | late or failed flip passes | bridges and bench clock at the corner's vddd, threshold vddd/2 | count bench at slow (in CI); the sf and fs crossings at −40 C, 3.6 V, vddd 1.08 V on the whole count bench | the bridges run at 1.08 V at slow, where CI's windows count 64, 97 and 33; the crossings are not run (signoff/pending) |
| DR-7 | a fully differential folded cascode slews each side at I_T/2, so a 35 µA OTA needed 1.1 to 1.45 µs to slew; the settle step had cancelling charges | settling row missed | int1 OTA up to 50 µA with a tail of at least 17 µA; settle step u = +1 with y = 0 | settling row at every corner; pm_int1 in both phases at every corner | met on the schematic of int1_cds without wire loads: settling 3.5e-6 % tt, 7.9e-7 % slow, 5.0e-5 % fast; pm_int1 on int1_cds with held phases 91.4° to 95.2° (`signoff sim signoff/tisra_sigma.toml settle pm1`, all three corners); pm_int1 on the extracted core 89.9° to 93.1° (`signoff run signoff/int1_core.toml`) |

## Second review

| id | failing case | severity | fix | test or run | result |
|---|---|---|---|---|---|
| R2-1 | mod_rst was undefined outside the test windows, so normal mode could ship parked in reset, and a swapped inp/inn in the tm = 00 path passed every row | function lost in normal mode | the sequencer holds mod_rst 8 clocks on entering idle and then releases it, and runs a fourth window at tm = 00 after the three test windows | count window 3 at tt: tm = 00 with u = +¼ through 1 kΩ a side, in count.err_counts | met in CI at 0db10c0: window 3 counts 80 against the ideal 80 at tt |
| R2-2 | the extracted phase-margin row would be measured on a schematic OTA, and int1_cds had no pin at which to break its loop | binding row at risk after layout | int1_cds brings out the OTA outputs (oap, oan) apart from the feedback-capacitor nodes (o1p, o1n); tisra_mod joins them | pm_int1 on the extracted int1_cds with held phases (`signoff/int1_core.toml`) | met: 93.1° (ϕ1) and 90.2° (ϕ2) at tt, 93.0° and 90.3° at slow, 93.0° and 89.9° at fast (`signoff run signoff/int1_core.toml`, SIGNOFF PASS with DRC 0, LVS match) |

## Review of the first cut

| id | failing case | fix | test or run | result |
|---|---|---|---|---|
| FC-1 | the count run needed over 80 minutes of one core at tt and stopped at fast | one run a window (`{window}`, the sequencer's first-window input); clkgen's RC delay cells replaced by long-channel inverter pairs; the cause of the stops sought run by run (docs/failures.md) | count_tt, count, idd in CI; `rusage` in each window's log | the stops are gone with an 18 ns step limit (R3-3): every window reaches its count in CI; a window costs about 50 minutes of a shared core, and the reltol check is not run yet (signoff/pending) |
| FC-2 | int2 sampled o1 while int1's OTA was open loop in the gap | int2 bottom-plate sampling: top plates to vcm on ph1e, to vg on ph2e | `benches/blocks/int2_sample.sp` (`make -C benches/blocks int2_sample`): o1 jumps 0.6 V 0.5 ns after ph1 falls | the x2 step moves by under 1e-6 of the jump (−0.26 µV tt, −0.35 µV slow, −0.32 µV fast) against 1.9e-4 to 8.8e-4 with the first cut's connection |
| FC-3 | pm1 ran on a stand-in network | `benches/pm1.sp` runs int1_cds itself with each phase held: charges set by clocking from reset, then 29 tones injected at the oa/o1 break, Tian's double injection by Fourier | pm_int1 in tisra_sigma and in int1_core | met: 91.4° to 95.2° (schematic), 89.9° to 93.1° (extracted), all corners; on the old stand-in the method agreed with the old .ac bench within 0.8° |
| FC-4 | normal mode never simulated | count window 3: tm = 00, u = +¼ through the pins, 1 kΩ a side | count_tt at window 3 | met in CI at 0db10c0: 80 against 80 |
| FC-5 | model_agree could not see the transistors' count | the count windows are to print model_diff | model_agree | the model is built (model/tisra_model.sv; `python3 -m model.window` prints a window's count: 65, 96, 32, 81 ideal) but the count windows do not run it yet, so model_agree stays in signoff/pending |
| FC-6 | the CDS fault was not enabled | enabled on the offset row; the layout script draws the switch from the schematic, so the extracted core carries the slip | `[[fault]]` int1_late_cint_switch in tisra_sigma.toml | planted; at tt without mismatch it moves the extracted offset to +2.91 mV, but CI's faults check found the offset row failing without it (DR-1), so it catches nothing yet and is listed in `signoff/pending` |
| FC-7 | `make main` took over 75 minutes | `make main` runs the four tt windows side by side (`-j 4`) | timed once | the windows run to their counts (R3-3); each takes about 50 minutes of a core, so `make main` takes about 50 minutes with four cores |
| FC-8 | the plan's a1 = b1 = 0.5 against built 0.2 | the model is to use the built coefficients | sndr_model | met: the model uses a1 = b1 = 0.2, c2 = 0.625, b2 = 0.25 and the circuit's timing (both integrators delay; docs/failures.md, section Model); sndr_model 83.84 dB at slow (CI at a572d13, parameters from block decks at slow) |
| FC-9 | int1 froze vg on the same edge as the bottom plates | late phase ph1l for int1's input and DAC ϕ1 switches (clkgen), Chold switches on ph1 | `benches/int1tf.sp` (bench int1tf, no row): x1 step per clock at seven levels, phases from the transistor clkgen | gain error +0.051 %, bow 0.10 mV (input) at slow; +0.064 % and 0.13 mV at tt; +0.080 % and 0.19 mV at fast (run with benches/blocks/run.py and once under `signoff sim` at slow, schematic int1_cds) |

## Review of the drawn core

| id | failing case | fix | test or run | result |
|---|---|---|---|---|
| R3-1 | clkgen's internal nodes (and ls_up's n1, n2 and cmp_sa's stack nodes) leave the rails by up to 0.9 V at every clock edge | delay cells charging MOS capacitors whose far terminals sit on the rails, no weak node driving a gate whose drain swings, phase timing kept | the clkgen, ls and cmp_sa block benches print `rail_above_v` and `rail_below_v` over every node (`meas/rails.py`, tested in tests/test_rails.py), at tt, slow and fast | not met in the circuits: spice/ gives clkgen 0.82 / 0.69 V at tt (0.92 / 0.84 V at fast), ls_up 0.48 to 0.53 V below ground, cmp_sa 0.25 to 0.37 V. A clkgen redesign (branch r3-cand) is within 0.15 / 0.11 V at tt, 0.16 / 0.08 at slow and 0.15 / 0.14 at fast on its block bench with the phase timing kept, but with it (and the R3-2 redraw) four of CI's ten count windows stopped at knife-edge points (docs/failures.md; count-stops in signoff/pending), so it is not in spice/; the ls_up and cmp_sa redesigns stopped the whole modulator earlier |
| R3-2 | offset fails on the extracted core (σ about 0.6 mV) through strays in channel 1: ph1e to the cascode bias vbnc, and n0 and vg to o1, h3 and h4 | ground tracks between clock and bias tracks, n0 and vg shielded | the offset row with 30 samples at three corners on the re-extracted core; the CDS suppression run before and after (docs/failures.md) | met on the redrawn core, not yet in layout/: a CI run on a clean clone of 2f25f89 gave −0.351 to +0.245 mV (tt), −0.293 to +0.202 (slow), −0.454 to +0.322 (fast), 30 samples each, CDS suppression 70.7 against 9.35; with the redraw alone three tt count windows stopped in the supply ramp and with the clkgen redesign too four of ten stopped (count-stops), so layout/ keeps the committed drawing (−1.92 to +1.91 mV at worst, CI at a572d13) and offset stays in signoff/pending |
| R3-3 | every count window stopped at 126 µs with 'timestep too small' | an 18 ns step limit in benches/count.sp, the time it needs, every window judged in CI | count_tt, count and idd in CI's `signoff run`; a window's minutes, points, rejected points and iterations in docs/failures.md | met: CI on a clean clone of 0db10c0, every window to its count on the extracted core (tt 64, 97, 32, 80 against 64, 96, 32, 80; slow 64, 97, 33; fast 64, 97, 32), idd 69.5 to 69.6 µA at tt; about 205,000 points, a quarter rejected, and 2900 to 3000 s of a shared core a window (docs/failures.md); the cost target of 20 minutes is not met (signoff/pending: run-time) |
| R3-4 | the README's figures did not name their run and view | every figure names its run and view; a judged row's figure is CI's | the README read against the last CI report | the README's table names the run and view of each figure (this commit) |
| R3-5 | `make main` printed no count | `make main` runs the four tt windows and prints their counts against the ideal | `make main` on a clean clone, quoted in the README | the four tt windows print their counts against the ideal (CI's runs of the same bench, quoted in the README); `make main` itself was not run on a clean clone of this commit |
| R3-6 | y changes from 13.7 ns after clk; SDC and datasheet said 20 ns | own 5 ns minimum for y | y's delay from CI's count records (`make datasheet`); flow_hold | CI at d7bb377: hold slack 0.126 ns |
