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

**Devices were drawn outside the kit's size range.** The first OTA had single fingers up to 40 µm wide, and
the start-up pull-up and the CMFB keeper's replica used PMOS of L = 100 µm and 20 µm, beyond the kit's
10 µm limits on finger width and length for the `sg13_hv` devices. In the count bench's supply ramp the
node between two of the 100 µm start-up devices ran to −8.7 V, which no real node can do. Wide devices are
now split into fingers of at most 10 µm (with the kit's junction areas for that finger count), the keeper
replica is two 0.5/10 µm PMOS in series, and the start-up pull-up is eight 0.3/10 µm PMOS in series, which
keeps the core current at the first cut's values (1.06 µA at tt, 0.70 µA at slow, 1.52 µA at fast, from
the startup bench).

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

## Clocks, comparator and level shifters

**The clkgen delays came out too long** (26 ns of early-phase lead and a 68 ns gap). The second stages of
the delay cells had L = 2 µm and loaded the RC node. They are L = 1 µm now, with smaller cmim (5 µm and
10 µm squares); the lead is 11.6 ns and the gap 37.5 ns at tt.

**The comparator strobed once at the release of reset.** The latch that holds phc off was transparent in
ϕ2, and ϕ2 is still high for about 11 ns after clk rises, so it caught rst_r falling. rst_r is now retimed
at clk falling first and passed through that latch in ϕ2.

**phc glitched at every ϕ2 after release.** Taken from the loaded ph2 output, the hold-off latch could
release before ph2 crossed the NOR's threshold. The latch is now opened from ph2 buffered by two inverters.

**y reached the sequencer 19.8 ns after clk at the fast corner,** below its 20 ns minimum input delay, and
phc rose about 1 ns before ph2 reached 10 %. A 10 ns delay cell in the phc path moved y to 25 to 47 ns.

**The comparator repeated its last decision at ±1 mV.** The SR latch's NAND inputs loaded the StrongARM
outputs with a gate capacitance that depended on the latch state. Each output now has two buffer inverters.

**rst_r was released while ϕ2 was still on** (2.6 ns after clk rose, about 10 ns before ϕ2 opened). The
release flop is clocked by the internal ph1, so rst_r falls 0.2 to 0.6 ns after ph1 rises.

## Whole modulator

**The count bench drove the modulator's inputs above its supplies.** The d_cosim bridges drive a fixed
{vddd}, so with vddd ramping together with VDD, mod_rst stood at 1.2 V while vddd was still far below it.
The digital supply is now up from the start and only VDD ramps.

**The whole-modulator transient stopped with "timestep too small".** Runs of the count bench stopped in the
supply ramp (VDD near 0.8 to 1 V) and at clock edges 50 to 150 µs into the run, with ngspice cutting its step
below 1e-19 s. Which edge failed moved with every change of options, ramp or bench loading, and the offset
bench showed the same in one or two of 30 mismatch runs. Two causes were found and fixed (the out-of-range
start-up devices above, and the bench inputs above the supply); the rest is not understood yet. The count
bench now runs trapezoidal integration with reltol = 1e-4 and a 20 ns step limit, the offset bench a 10 ns
step limit; in trial runs these passed the edges where the looser settings stopped. Gear integration,
reltol up to 1e-3, `cshunt`, larger bench capacitances and reading the tester's clock at its source were
tried and did not remove the stops. The cost is run time: the count bench takes over 80 minutes of one core at
tt even after it was cut to the three test windows, so in CI its run is capped at 60 minutes and gives no
figure yet.

## Open

**The first integrator's OTA runs open loop in the non-overlap gap.** The Chold plates leave vg when ph1
falls, so between the phases the OTA has no feedback and x1 moves by about 0.6 V before ϕ2 closes Cint1.
Settling at the end of ϕ2 is unaffected (the settle bench takes its start 100 ns before ph2e rises), but
int2 samples o1 on the same ph1 edge. No fix is made yet; a late copy of ϕ1 for the Chold switches, or early
phases for int2's sampling switches, would remove the race.
