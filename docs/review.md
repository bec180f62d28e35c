# Design review

The plan of tisra-sigma was reviewed before any circuit was drawn, and a second reading of the plan and
the specification followed. Each finding that held is a row below, with the test or run that covers it in
this project and its result as of the last run named in the row. Figures are from the schematic (first-cut
transistors with estimated wire loads); nothing here is extracted yet.

## First review

| id | failing case | severity | fix | test or run | result |
|---|---|---|---|---|---|
| DR-1 | A Ccds pair charge-shared from VDD and ground leaves VDD·ΔC/4C of offset, about 1.2 mV σ at the input | binding row missed | one Ccds (8 Cu) a half, sampling vg against vcm in ϕ1, so n0 = vcm + vg(ϕ2) − vg(ϕ1) | offset row, 30 fixed-seed samples with cmim and MOS mismatch at each corner (`signoff run`) | met on the schematic (mean ± 3σ of 30 samples): −0.16 to +0.15 mV at tt, −0.12 to +0.12 mV at slow, −0.25 to +0.24 mV at fast (`signoff run` in `.ci/run` on a clean clone) |
| DR-2 | n0 and the OTA inputs touch only capacitors in ϕ2, so injection and leakage walk their common mode towards a rail | function lost at 3.0 V | Cfb bottoms and tops to vcm in ϕ1 in both integrators; Cin's short stays floating | `make cm-recovery`: n0 and vg started at either rail, clock stopped 10 ms at the fast corner (85 C), then 2000 clocks; prints the ϕ2 input common-mode error | not run on the final first cut: the bench (benches/cmrec.sp, meas/cmrec.py) is written and tested, but its 18 ms run was stopped when the OTA and bias sizes changed; listed in `signoff/pending` |
| DR-3 | p/n stray asymmetry on nets that swing is charge the CDS cannot see | binding row at risk | n0 nets stay at vcm; halves drawn mirrored | offset bench on the extracted core and the p/n capacitance difference of the n0 and top-plate nets; needs the layout, listed in `signoff/pending` | not run: no layout yet |
| DR-4 | no comparator reset and no retimed reset, so the first decision was the comparator's offset and the window lost two decisions | count row missed by up to 3 | clkgen gives rst_r; cmp_sa holds y = 0 and blocks its strobe while rst_r; fixed latency (release at posedge k, count k+3 to k+130) | count bench: the sequencer's counts against y counted in ngspice over the same decisions (`meas/count.py`, the run fails if they differ) | not shown yet: the count run needs over 80 minutes of one core and is capped at 60 in CI (listed in `signoff/pending`); the cross-check itself is tested in tests/test_count.py |
| DR-5 | ls_dn as a single inverter on y made the sequencer count zeros | count row missed | ls_dn non-inverting; y = 1 when on average inp > inn | count rows: the +½ window above 64 and the −½ window below | not shown yet, for the same reason as DR-4 |
| DR-6 | the d_cosim bridges drove 1.2 V at every corner, hiding a weak level shifter at 1.08 V | late or failed flip passes | bridges and bench clock at the corner's vddd, threshold vddd/2 | count bench at slow (in CI); the sf and fs crossings at −40 C, 3.6 V, vddd 1.08 V on the whole count bench are not run yet and are listed in `signoff/pending` | the count bench is set up at slow with the bridges at 1.08 V but gives no figure yet (capped); the sf and fs crossings are not run |
| DR-7 | a fully differential folded cascode slews each side at I_T/2, so a 35 µA OTA needed 1.1 to 1.45 µs to slew; the settle step had cancelling charges | settling row missed | int1 OTA up to 50 µA with a tail of at least 17 µA; settle step u = +1 with y = 0 | settling row at every corner; pm_int1 in both phases at the fast corner | met on the schematic: settling 2.7e-6 % tt, 3.8e-6 % slow, 4.6e-5 % fast; pm_int1 at fast 103.6° in ϕ1 and 88.2° in ϕ2 (`signoff run` in `.ci/run` on a clean clone) |

## Second review

| id | failing case | severity | fix | test or run | result |
|---|---|---|---|---|---|
| R2-1 | mod_rst was undefined outside the test windows, so normal mode could ship parked in reset, and a swapped inp/inn in the tm = 00 path passed every row | function lost in normal mode | the sequencer holds mod_rst 8 clocks on entering idle and then releases it, and runs a fourth window at tm = 00 after the three test windows | a count window at tm = 00 with an external input of u = +¼, in count.err_counts | the sequencer holds mod_rst for 8 clocks on entering idle and then releases it (rtl/tisra_seq.sv); the count bench stops after the three test windows to stay within CI time, so the normal-mode window is not simulated yet and is listed in `signoff/pending` |
| R2-2 | the extracted phase-margin row would be measured on a schematic OTA, and int1_cds had no pin at which to break its loop | binding row at risk after layout | int1_cds brings out the OTA outputs (oap, oan) apart from the feedback-capacitor nodes (o1p, o1n); tisra_mod joins them | pm_int1 on the extracted int1_cds with frozen clocks in each phase, once the core is drawn; listed in `signoff/pending` | pins split; the extracted run is not built yet |
