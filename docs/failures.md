# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that was made. All of
them were found on the schematic.

## OTA and bias

**The SC CMFB left the OTA without an operating point.** `.op` failed through gmin and source stepping,
because the CMFB node `cmc` sees only capacitors and switch channels. A weak replica-biased NMOS
(0.5/10 µm, about 160 MΩ at tt) now ties `cmc` to the ibias node, far above the 10 MΩ of the SC banks, and
the .ac and .noise benches hold the output common mode for the operating point with 1e9 H inductors.

**The beta multiplier gave NaN at the fast corner in pmcm.** Its operating point had no hint. The pm and
noise decks now carry `.nodeset` on the bias nodes and `.option itl1=500`.

**The first bias start-up did not turn off at slow.** The first cut had a 1.7 µA core and a 0.46 µA
start-up pull-up; after the first fix the start-up node stayed at 0.65 V at slow and leaked 15 nA into
the core. R was retuned to 65 kΩ, the pull-up became four 0.5/100 µm PMOS in series (about 0.1 µA) and
the turn-off NMOS was widened to 10/1 µm.

**The phase-margin measurement rejected the CMFB loop.** With a phase held static, the keeper gives the CM
loop a zero at DC, so its phase read +86° at 100 Hz. `meas/pm.py` now references the phase at the peak of
|T| and counts a phase lead at the crossing the same as a lag.

## Integrators

**The integrator benches had no operating point.** The OTA inputs and the capacitor plates have no DC path,
so `.op` failed at tt with the real OTA and at the fast corner. The benches start from a VDD ramp with
`rshunt` of 1 TΩ on every node.

**The OTA inputs start far from VDD/2.** From a supply ramp they sit near 0.7 V and take about 15 clocks
to reach VDD/2, the slow common-mode recovery that DR-2 is about. The offset and settle benches start the
OTA inputs at VDD/2 with `.ic`; the circuit is unchanged, and the recovery itself is the subject of the
DR-2 run (`make cm-recovery`).

**The integrator leak read as offset.** With y = 1010 the mean of x1 is +0.1·VDD, and the integrator's
leak of about 2e-4 a clock times that mean read as −0.37 mV (+0.39 mV with y inverted). The offset bench
feeds y = 0110, whose x1 averages zero, and takes four-clock means.

**The offset bench was too slow with clkgen.** With clkgen every offset run stopped with "timestep too
small" unless `trtol=1` was set, and then one run took about 5 minutes, about 7 hours for the 90 runs. The
offset and settle benches drive the phases from bench sources with 5 ns edges through a source resistance.

## Whole modulator

**The whole-modulator transient stopped during the supply ramp.** At VDD of about 0.8 to 0.9 V the count
bench stopped with "timestep too small" at every time step, with reltol of 1e-3 and default abstol and
vntol. Removing int1_cds made it pass, so it is a convergence failure of the int1 loop while its devices
turn on. The count bench runs with reltol = 5e-4, abstol = 1e-10 and vntol = 1e-5, which passes the ramp
and takes about 800 time points a clock, against about 1400 with reltol = 1e-4. A maximum step of 100 ns
stopped at the first clock edge, so the bench keeps 50 ns.
