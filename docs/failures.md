# Design failures

Each entry is a failure met while building the design, with its cause and the fix that was made. All of
them were found on the schematic, except where an entry names the extracted layout.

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
10 µm squares); the lead is 11.6 ns and the gap 37.5 ns at tt. (Superseded: the RC delay cells are gone, see
the next entry.)

**The clkgen's RC delay cells stopped the simulator.** Its block bench (trapezoidal, reltol 1e-4, 20 ns
step limit) stopped with 'timestep too small' at 19.0 µs at tt, on the slow ramp of the first delay cell's RC
node (a 6 µm-long PMOS charging a cmim for about 15 ns, starting at −0.14 V) into the next inverter. The
step had grown to 7 to 16 ns on that ramp, and the stop came when the inverter switched; the PSP devices'
internal nodes showed sign-alternating values in the last points. With an ideal capacitor in place of the
cmim it stopped earlier (5.05 µs), so the cmim's series resistor is not the cause; a 2 ns step limit, a
1 ns one, or the kit's relaxed tolerances with trapezoidal integration let it run. Fix: every delay is now
a pair of long-channel inverters (0.5/4 µm and 1.5/4 µm, about 2.6 ns a stage, 4 ns edges), which drive
no slow ramp into a gate and follow the process little. The same bench, now at the count bench's old
settings, runs to its end at tt, slow and fast (25 to 32 s each): early lead 5.8 to 6.6 ns, late lag 4.8
to 5.4 ns, gap from the late phase to the other phase 13.5 to 14.2 ns (10.3 to 11.3 ns between the 10 %
points), edges at most 3.7 ns (`make -C benches/blocks clkgen`). (The long-channel pairs drive nodes past the rails; see the entry on R3-1
below.)

**Nodes of clkgen, ls_up and cmp_sa leave the rails at every edge** (design review R3-1; not solved in
the circuits). The long-channel delay inverters (0.5/4 µm and 1.5/4 µm) each drive the gate of the next long
stage, whose 2 to 6 µm² of channel couples the next output's swing back into a node held only by a weak
device; ls_up's cross-coupled 0.5/4 µm PMOS do the same between n1 and n2; and in cmp_sa and clkgen the
inner nodes of NOR and NAND stacks float between two off devices while a gate beside them switches. Every
node of each block is now saved on its block bench and `meas/rails.py` prints the worst excursion above VDD
and below ground over two periods (`python3 run.py clkgen.sp CORNER` in benches/blocks, and the same for
ls.sp and cmp_sa.sp). The circuits in `spice/` give the "before" column; the "tried" column is a redesign
run on the same benches, which is not in `spice/` because the whole modulator with it stops (below):

| block | in spice/, tt / slow / fast (V above VDD / V below ground) | tried |
|---|---|---|
| clkgen | 0.82 / 0.69, 0.72 / 0.60, 0.92 / 0.84 (`xpc2.m`, `s1dd`) | 0.15 / 0.11, 0.16 / 0.08, 0.15 / 0.14 (`xrn.m`, `xpc.m1`, `rst_q`) |
| ls_up, ls_dn | 0.02 / 0.48, 0.03 / 0.53, 0.02 / 0.39 (`xup.n1`, `xup.n2`) | 0.02 / 0.08, 0.03 / 0.09, 0.01 / 0.06 |
| cmp_sa | 0.34 / 0.29, 0.37 / 0.32, 0.27 / 0.25 (`xg1.m`, `xs2.m1`) | 0.17 / 0.08, 0.16 / 0.08, 0.18 / 0.09 (`outm`, `outp`, `xs2.m2`) |

The redesign tried: each delay cell a current-starved inverter (minimum-length switches; 2/12 µm and 4/12 µm
limiters with their gates on the rails, between the switches and the rails) charging about 130 fF of MOS
capacitors whose far terminals sit on the rails, then a minimum-length inverter twice the logic inverter's
width; latch outputs as drivers, since they feed NOR inputs whose outputs swing. In ls_up, minimum-length
cross-coupled PMOS behind 0.5/4 µm limiters with their gates on ground, and 10 fF PMOS capacitors on n1 and
n2. In cmp_sa, the strobe gate's reset PMOS at VDD and narrow, the SR latch's NAND stacks with the narrow
feedback device at the output and the pulsing set input at ground, and 5 fF NMOS capacitors on outm and
outp. On the block benches the phase timing was kept (tt: early lead 5.1 ns, late lag 5.3 ns, gap 13.0 ns,
10.2 ns between the 10 % points), the comparator decided 1 mV in 1.8 ns instead of 1.5 ns, and clkgen drew
7.1 µA instead of 4.7 µA at tt.

In the whole modulator (count bench, window 1 at tt, runs of `signoff sim` on copies of the project) the
three changes together stopped with 'timestep too small' (cause unrecorded) at 92.0066 µs, 6.6 ns after a
falling clk edge, where the count bench as committed runs through. One change at a time: the new clkgen
alone and the new cmp_sa alone each ran to 200 µs (where the runs were cut), and the new ls_up alone
stopped in the supply ramp at 2.466 µs (VDD 0.81 V, Newton failure at node inp). A diagnostic copy with
every node saved (1 µs ramp, `xtrtol=7`, stopped at 8.007 µs) put the last steps on the clock shifter: n1
rising through its weak pull-up into the output inverter while clk_h falls. The same run showed the tried
SR latch's inner nodes xs2.m1 and xs2.m2 at −0.8 V during reset, where the block bench had shown 0.09 V:
with the reset device in the middle of the stack, both inner nodes float in reset. So the ls_up and cmp_sa
redesigns are not good yet, and the clkgen redesign alone is the candidate: with it (and ls_up and cmp_sa
as in spice/) window 1 at tt ran to its end, sequencer count 97 against the ideal 96 (equal to y counted in
ngspice), 71.9 µA, 192,926 time points of which 49,004 rejected, 3076 s of one core with other runs on the
machine. Its other windows and corners are not run yet. A second SR latch tried since (two equal NAND stacks
with an always-on middle device, and the reset as a separate PMOS on qb, so that no inner node floats in
reset) keeps cmp_sa's block bench within 0.18 V at the three corners with the same decisions; it has not
been in a count run. R3-1 stands in `signoff/pending`.

At the crossings the clkgen block bench is fragile with either design: with its trapezoidal recipe the
redesign stops at fs, −40 C, 3.6 V (17.0019 µs, 1.9 ns into a clk edge; the design in spice/ stops there at
92 ns), and with gear at sf, −40 C (19.0015 µs). These crossings are not CI corners (`signoff/pending`).

**The comparator strobed once at the release of reset.** The latch that holds phc off was transparent in
ϕ2, and ϕ2 is still high for about 11 ns after clk rises, so it caught rst_r falling. rst_r is now retimed
at clk falling first and passed through that latch in ϕ2.

**phc glitched at every ϕ2 after release.** Taken from the loaded ph2 output, the hold-off latch could
release before ph2 crossed the NOR's threshold. The latch is now opened from ph2 buffered by two inverters.

**y reached the sequencer 19.8 ns after clk at the fast corner,** below its 20 ns minimum input delay, and
phc rose about 1 ns before ph2 reached 10 %. A 10 ns delay cell in the phc path moved y to 25 to 47 ns.

**The sequencer's SDC kept y's 20 ns minimum after that delay cell was gone.** When clkgen's RC delay cells
became long-channel inverters, the strobe's delay Xpc2 became a `clkgen_dly` of about 5 ns, and y changed
14.2 to 14.9 ns after clk rose at tt (14.9 to 15.9 slow, 13.7 to 14.3 fast; count windows of CI at
d7bb377; the same at 1f0c552). The datasheet, the SDC and the comment at Xpc2 kept the old figure, and no bench measured y's
delay, so the flow timed y's hold against a minimum the modulator does not give. y now has its own 5 ns
minimum input delay, below the earliest change with room for the fast, cold, 3.6 V crossing that CI does
not run, and `make datasheet` prints y's delay from the count windows' records (`meas.count.y_delays`).
Those records also show y cleared 6.6 to 9.9 ns after the clk fall at which the modulator takes its reset,
which the datasheet now states.

**The comparator repeated its last decision at ±1 mV.** The SR latch's NAND inputs loaded the StrongARM
outputs with a gate capacitance that depended on the latch state. Each output now has two buffer inverters.

**rst_r was released while ϕ2 was still on** (2.6 ns after clk rose, about 10 ns before ϕ2 opened). The
release flop is clocked by the internal ph1, so rst_r falls 0.2 to 0.6 ns after ph1 rises.

## Whole modulator

**The count bench drove the modulator's inputs above its supplies.** The d_cosim bridges drive a fixed
{vddd}, so with vddd ramping together with VDD, mod_rst stood at 1.2 V while vddd was still far below it.
The digital supply is now up from the start and only VDD ramps.

**The whole-modulator transient stopped with "timestep too small"** (not solved). The first cut's count run
stopped in the supply ramp and at clock edges, and took over 80 minutes of one core at tt with a 20 ns step
limit. Two causes were found then (out-of-range start-up devices, bench inputs above the supply), and the
clkgen's RC delay cells were replaced (above). The count bench now runs one window a run (about 148 clocks,
595 µs) from a 10 µs VDD ramp. What was measured on it since, each a run of benches/count.sp with the
option named, from the kit's header at the corner:

- Trapezoidal, reltol 1e-4, 20 ns step limit (the first cut's recipe): runs, at about 1400 time points and
  14 s of one core a clock (tt, 0 to 60 µs at all three corners), so about 35 minutes a window.
- Every trtol above the 1 that ngspice sets for XSPICE devices (`set xtrtol=2, 3, 4, 7`), with trapezoidal
  or gear integration, stopped: in the ramp (2.4 to 6 µs, VDD 0.8 to 1.3 V) or about 14 ns after a clock
  edge. Saved waveforms put the ramp stops on slow events at low VDD (the clock level shifter's weak pull-up
  ramping its node into the output inverter at VDD = 1.32 V, the comparator's and clkgen's latches drifting
  in subthreshold at 0.5 V) and the edge stops on the main-phase NOR switching, with the step at 0.4 ns
  while nodes moved 0.3 to 0.5 V a step.
- Trapezoidal, reltol 1e-3 (trtol 1): about 610 points a clock; stops in the ramp at slow (3.6 µs) even
  with a corner every 20 ns through the ramp. reltol 2e-3 and 3e-3, chgtol 3e-14 and 1e-13, and
  vntol 5e-5 with abstol 1e-11 (the kit tracker's advice) stopped in the ramp or at a clock edge.
- Gear, reltol 1e-3, trtol 1, no step limit but the 200 ns output step, and a corner every 20 ns through the
  ramp: ran 0 to 110 µs at tt, slow and fast (and again with KLU, and with relaxed vntol and abstol), at
  about 870 points and 9.5 s of one core a clock. Run to the end, it stopped at exactly 126 µs (posedge 31,
  eleven clocks into the count) at tt window 1, slow window 2 and fast window 0 alike, and again with a 100
  ns step limit, with tstep 100 ns, with KLU and with the clock shifted by 0.1 µs; with reltol 5e-4 and with
  every vector saved it stopped at 138 µs (posedge 34); with a 50 ns or 20 ns step limit it stopped at 2.5
  to 68 µs. The last accepted point before each of these stops sits on the clock edge after a quiet half
  period of 200 ns steps, and ngspice cut the step to below 1e-18 s without converging. A clock made from a
  smooth B-source (no breakpoints) stopped at 6 to 14 µs, and the modulator with its mode and reset from
  plain sources instead of the sequencer stopped in the ramp (3.6 to 4.1 µs).

None of these removes the stops without a step limit that makes a window cost more than 30 minutes of one
core, so the count rows have no figure yet and stand in signoff/pending. The bench keeps the gear recipe,
which runs furthest; the window runs in CI end at the stop. What is not yet known is why Newton fails at
every step at that clock edge: the next step is to save every node around posedge 31 at tt and follow the
PSP devices' internal nodes there.

**The count windows run to their end with an 18 ns step limit** (design review R3-3). `benches/count.sp`
runs `tran 200n 595u 0 18n` (gear, reltol 1e-3, the trtol of 1 that ngspice sets for XSPICE devices); the
stop at 126 µs came after 200 ns steps through a quiet half period. In CI's `signoff run` on a clean clone
of 0db10c0 (ten windows side by side, ten processes on 8 cores) every window reached its count on the
extracted int1 core, with the sequencer's count equal to y counted in ngspice: tt 64, 97, 32, 80 against
the ideal 64, 96, 32, 80; slow 64, 97, 33; fast 64, 97, 32; supply current 69.5 to 69.6 µA at tt (46.6 at
slow, 99.4 to 99.5 at fast). The cost of a window, from each run's `rusage`:

| corner | windows | time points | rejected | iterations | transient analysis time |
|---|---|---|---|---|---|
| tt | 0, 1, 2, 3 | 204,099 to 205,953 | 51,671 to 52,181 | 669,477 to 676,719 | 2931 to 2995 s |
| slow | 0, 1, 2 | 209,258 to 210,573 | 54,888 to 55,369 | 690,027 to 693,763 | 2966 to 3006 s |
| fast | 0, 1, 2 | 206,639 to 208,127 | 53,573 to 53,946 | 678,417 to 681,372 | 2875 to 3005 s |

(the analysis times are of ten runs sharing 8 cores; the design review measured 2335 to 2445 s with eight at
once). The whole `.ci/run` took 95 min 52 s of wall time and 617 min of CPU on 8 cores, with about one more
core of other runs on the machine for its first hour; with the default of eight processes the ten windows
ran in two waves and CI would have passed 100 minutes, so `.ci/run` gave `signoff run` ten.
Later, with the model bench and three faults in, CI on a clean clone of 1f0c552 here ran its rows for
78 minutes (count windows about 60 minutes each) and then the faults, each with a third of the ten
processes: the CDS fault's 90 offset samples ran three at a time, 41 of them in the first 17 minutes,
which puts the whole CI at about 115 minutes (the run was stopped in that tail). One attempt at
`signoff run -j 24` (d7bb377, with the count windows' time-out raised to 110 minutes) gave the faults
eight processes each and cut them to 20.5 minutes, but the rows took 98.5 minutes (count windows 77
minutes each, with over 53 minutes of CPU each by `ps` 73 minutes in, against at most 48 with ten
processes), and the whole
CI took 121.8 minutes, green. `.ci/run` keeps ten. About 800 core-minutes of work (ten count windows of
50 to 55 and 180 offset samples of about 75 s each, the CDS fault's 90 among them) leave CI above 100
minutes on 8 cores until a count window or an offset sample costs less. A window's 50 minutes of a shared
core are against the 20 that the cost target asks: the
`run-time` row of `signoff/pending`. Where the points go, from the accepted points of tt window 1 between
100 and 500 µs: 1028 a clock, of which 368 lie within 50 ns after clk rises and 409 within 50 ns after it
falls (median step 53 and 68 ps there), and 166 are the 18 ns limit through the quiet stretches; a quarter
of all points are rejected. In diagnostic runs on copies of the count bench with the R3-1 redesign's
circuits (40 µs at tt, the d_cosim output delay set to 20 ns), ngspice's own timing put three quarters of
the time in the devices' load (the PSP models) and an eighth in the factorisation; `set xtrtol=3` took about
1000 points a clock (against about 1280 with trtol 1), and `set xtrtol=7` stopped at a clock edge (at 8.007
µs with a 1 µs supply ramp and at 32.028 µs with the 10 µs ramp). The clock edges are the target; trtol
alone does not get a window to 20 minutes.

**A window still costs about 50 minutes of a shared core, not 20** (not solved; `run-time` in
`signoff/pending`). Where the points go, from a run of the count bench with every node saved from 82 to
94 µs (tt, window 1, the R3-1 clock generator, `signoff sim` on a copy of the project): 951 to 991 accepted
points a clock, of which about 370 lie in the 60 ns after each clock edge and about 230 are the 18 ns limit
through the quiet stretches. The edge points come in bursts of 10 to 55 points, one for each logic event:
clk through the level shifter, the early, main and late phases of each side, the strobe retiming, the
comparator and its SR latch, the DAC switches; each burst has its smallest steps at 3 to 20 ps, and
ngspice lets the step at most double from one point to the next, so every event costs some twenty points
however quiet the circuit is between events. Each Newton iteration then evaluates all 522 PSP devices of
the modulator (202 of them in clkgen, 109 in the extracted int1 core); three quarters of the time is that
load. One change at a time, runs from the ramp to 94 µs (posedge 23), 29,471 points (6,888 rejected) as
committed:

| change | points (rejected) | result |
|---|---|---|
| `set xtrtol=3` | (stopped) | 'timestep too small' at 74.0144 µs, 14 ns after posedge 18 |
| step limit 36 ns instead of 18 ns | 27,479 (6,833) | 6.8 % fewer points; the ten windows not run with it |
| count, win, valid and done left digital (no dac_bridge) | 29,471 (6,888) | the same points: the bridges' ramps cost nothing |
| d_cosim output delay 20 ns instead of 1 ns | 29,472 (6,890) | the same points: XSPICE's step truncation for the co-simulator's outputs costs nothing |

None of these gets near half the cost. What is left is fewer logic events a clock or fewer devices in
the clock generator, which is design work, or a simulator that takes larger steps across a digital edge
(ngspice has no such option with XSPICE devices in the deck).

**The count windows stop at knife-edge points, so a circuit change can break them** (not solved;
`count-stops` in `signoff/pending`). A CI run on a clean clone of 2f25f89 (branch r3-cand: the R3-1
clock generator and the R3-2 redraw of the int1 core) stopped four of the ten windows with 'timestep too
small, cause unrecorded': tt window 3 at 36.0072 µs, slow window 2 at 158.015 µs and window 1 at 318.015
µs (15 ns after a clock edge), fast window 0 at 1.608 µs in the supply ramp; the run was stopped there. The
same run met offset at all three corners on the redrawn core (30 samples: −0.351 to +0.245 mV at tt,
−0.293 to +0.202 at slow, −0.454 to +0.322 at fast). With the redraw alone (`signoff sim ... count`, the
ten windows at once), tt windows 1, 2 and 3 stopped at 2.49094 µs in the ramp, and those runs were stopped
there. The stops are deterministic (the fast one recurs at 1.60797 µs in a rerun) but not systematic: on
copies of the tt window-1 run with the redraw alone, reltol 1.001e-3 instead of 1e-3, rshunt 1.001e12
instead of 1e12, rshunt removed, or KLU in place of SPARSE each ran past 2.49 µs (cut after about two
minutes), while gmin 1e-10 or vntol 1e-5 with abstol 1e-11 still stopped there. At both ramp stops the
last accepted points lie on a clkgen static latch resolving in subthreshold (VDD 0.58 and 0.82 V), and
ngspice then failed Newton at every step it tried, from a few ns down to 2e-20 s, without naming a node. With `set ngdebug` both runs print 'non-convergence, node inp is nan' at every try: the whole solution vector is NaN from the first try after the last accepted point, whatever the step, so a value stored at that point (a device's charge, which the convergence and truncation tests pass when it is NaN) is the suspect rather than the circuit's state; `show all` at that point (the tt run stopped there with `stop when`) prints no NaN among the parameters it lists.
So each window carries a small chance of such a point, a change anywhere deals new ones, and the circuits
in spice/ and layout/ are kept as they are, since with them all ten windows run (CI at 0db10c0 and the
landing after it). The redraw and the clock generator wait on branches for a count bench that recovers
from such a point.

**CI ran past its 7200 s** (bc66384; `run-time` in `signoff/pending`). In the CI that judged bc66384,
nine of the ten count windows gave no value (ngspice had not finished after the bench's 75 minutes), and the run was stopped in the faults at 7200 s. On that machine the tests took
18.9 s and int1_core's spec 61 s, against 7.4 s and 33 s on an idle 8-core machine here, so a window
that takes about 40 minutes of a core here can take 70 minutes or more there. The count bench's cost is
not cut (the options in the next note stop windows), so the rest was: the offset bench now runs to
96 µs instead of 127 µs and meas/offset.py compares the means from cycles 4 and 12 after the release
instead of 4 and 20. Up to 96 µs the record is the same to the last digit (tt sample 1: the first
16,791 lines of a 127 µs run and of a 96 µs run are equal), so the shorter run meets no new stop; on 87
runs of the 127 µs bench (tt, slow and fast, 100 ns step limit) the offset from cycles 4 and 12 lay
within 0.010 mV of that from cycles 4 and 20 (rms 0.0025 mV, mean 0.0001 mV); cycles 2 and 10 gave a
mean shift of −0.005 mV and cycles 0 and 8 a shift of −2.6 mV (the release transient), so cycle 4
stays the first. CI gives `signoff run` sixteen processes, so that the CDS fault's 90 offset runs go
five at a time instead of three, and the count windows' time-out is 110 minutes. `.ci/run` on a clean
clone of ac782de here passed in 67 minutes: the spec rows 54 minutes (the count windows 2520 to 2640 s of
a shared core each, 204,099 to 210,573 points, started after the offset runs) and the faults 11.4
minutes; the offset figures moved by at most 0.01 mV (−1.85 to +1.88 mV tt, −1.72 to +1.73 slow, −1.92
to +1.91 fast, against −1.84 to +1.88, −1.71 to +1.72 and −1.92 to +1.91 at a572d13). Three attempts at a
cheaper offset run, each on the 90 runs of the row (`signoff sim ... offset --samples 30`), stopped in the
supply ramp and were not taken:

| change to benches/offset.sp | points, tt sample | result |
|---|---|---|
| step limit 100 ns instead of 10 ns | 12,200 instead of 22,200 | offsets within 0.004 mV of a 3 ns limit's (8 tt, 4 slow, 4 fast samples), but 3 of 90 runs stopped at 0.35 to 0.41 µs, 'trouble with node ph1' |
| the same with a corner every 10 ns, then every 5 ns, until 1.5 µs | | 1 of 90 stopped each time (0.249 and 0.364 µs) |
| the same without corners, each input that starts high made VDD less its complement | | 4 of 90 stopped (0.37 to 0.41 µs) |

**What a stop is: one Newton step thousands of volts wide, then a NaN that every retry starts from**
(not solved; `count-stops`). A copy of the count bench with trapezoidal integration and KLU stops at slow,
window 1, at 30.0136 µs (13.6 ns after posedge 7) on the circuits as committed, in about three minutes. In
diagnostic runs of that copy (a small library loaded into ngspice that turns the first invalid
floating-point operation into a trap, and gdb reading ngspice's memory there; neither is part of the
project) the first invalid operation is a `log` of −1.35 inside the kit's psp103.osdi, evaluating
`xdut.xup_rst.xmp1` (the pull-up of ls_up on rst). The Newton iterate being evaluated (t = 30.0143 µs, a
0.7 ns step) held the clock generator's reset-retiming latches at hundreds to 20,000 V (am 3797 V, the
inner node of xas −20141 V, rr −440 V), ls_up's n1 at −6768 V, rst_h at 8533 V and mod_rst at 38 V: 535
of the 3903 unknowns lay outside ±4 V, one step after an accepted point on the rails. PSP103 has no
`$limit`, so nothing bounds a Newton step on a latch that is flipping; far enough out, PSP returns a NaN,
and every retry at a smaller step starts from that NaN iterate, since ngspice's OSDI devices read their
voltages from the last iterate, so each try fails down to 2e-20 s ('cause unrecorded'). A change of
option or circuit moves where a large step meets a flipping latch, which is why the stops come and go
with any change. Options tried for the run-time on the circuits as committed (copies of the count bench,
ngspice on decks from `signoff sim`, other load on the machine):

| change | run | result |
|---|---|---|
| KLU instead of SPARSE | tt window 1 to 94 µs | the same 31,066 points, 8 to 15 % less time |
| KLU | the ten windows | fast window 2 stopped at 408.006 µs (6 ns after clk fell); runs stopped at 35 minutes |
| KLU, step limit 36 ns | tt window 1 to 94 µs | 29,183 points (−6 %), 14 % less time |
| KLU, step limit 36 ns | the ten windows | slow windows 0, 1 and 2 stopped at 3.60948 µs in the ramp |
| trapezoidal | tt window 1 to 94 µs | 23,462 points (−24 %), 16 % less time |
| trapezoidal, KLU | the ten windows | tt window 0 stopped at 36.0071 µs, slow windows 1 and 2 at 30.0136 µs |
| `set xtrtol=2`; with KLU; `set xtrtol=3` with KLU | tt window 1 | stopped at 36.0072, 2.03 and 32.0142 µs |
| reltol 2e-3; chgtol 1e-13 | tt window 1 | stopped at 2.465 and 34.0084 µs |
| abstol 1e-10; vntol 1e-4; itl4 40 or 100; gear maxord 3 | tt window 1 or slow window 1 | no fewer points, or the same stop |

So the count bench keeps gear, SPARSE, reltol 1e-3 and the 18 ns limit, with which all ten windows run.

**int2 sampled o1 while int1 was open loop.** The first cut's int2 opened its top-plate switches on ph1,
the same edge on which int1's OTA loses its Chold feedback and o1 starts to move, so int2's sample depended
on which switch opened first. int2 now samples on the bottom plate: its top plates leave vcm on ph1e and vg
on ph2e, before any bottom-plate switch opens. On `benches/blocks/int2_sample.sp` (o1 jumps 0.6 V 0.5 ns
after ph1 falls; x2 step against a copy without the jump) the first cut's connection took 1.9e-4 to 8.8e-4
of the jump into x2 and the new one under 1e-6, at tt, slow and fast.

**int1's freezing order left bottom-plate charge on Ccds.** n0 freezes on ph1e, but vg stayed held until
ph1, the edge on which the input and DAC ϕ1 switches also opened, so their charge moved n0 while vg was
held and was stored on Ccds. The input and DAC ϕ1 switches now open on a late phase, ph1l, about 5 ns after
ph1 (clkgen): n0, then vg, then the bottom plates. `benches/int1tf.sp` (int1_cds with int2 as load, phases
from the transistor clkgen, seven input levels) gives a gain error of +0.051 % and a bow of 0.10 mV at the
input at slow (+0.064 % and 0.13 mV at tt, +0.080 % and 0.19 mV at fast), against the −0.34 % and 1.4 mV
estimated for the first cut's order.

**The first transfer after a reset read Cint's reset charge.** In the ϕ1 right after a release, x1 still
shows what Chold held, while Cint already carries the reset switch's charge (about 0.43 mV of x1 at tt), so
a step measured from that reading gave a false 0.4 to 0.9 mV asymmetry per clock. The transfer bench leaves
out the first transfer of each level.

**The transfer bench stopped at reltol 1e-4.** With trapezoidal or gear integration at reltol 1e-4 and a
20 ns step limit, `benches/int1tf.sp` stopped with 'timestep too small' 2 to 3 ns after clk fell at the
first transfer after a release, where clkgen's c and cb switch and its strobe-retiming latch flips. At
1e-4 the levels also scattered by about 0.1 mV of x1. The bench runs at reltol 1e-5 with clk driven
directly, at all three corners.

## Layout of the int1 core

**The CMFB capacitors' top plates were open in LVS.** The TopMetal1 tab assumed the 12.9 µm PCell's 0.15 µm
inset, but the 8 µm PCell insets 0.22 µm. The tabs now overlap the plate by 1 µm.

**Ports were shorted in LVS** (ph1b with ph1e, ph1 with ph2, and others): Metal2 stubs from both device rows
met at the same x in the channel between them. The PMOS row's pins now come down in Metal4.

**DRC found off-grid shapes and 64 Metal3 spacing errors.** Computed offsets were on a 1 nm grid (now
snapped to 10 nm), and the point where the drops change layer sat 0.055 µm from the top shield (moved up).

**The first drawing's p/n strays differed.** n0p to n0n coupled 76 fF, intp and intn differed by 10.7 fF
and bip and bin by 3.4 fF: the drops of both halves ran under each other's plates, p and n took separate
tracks, and the device on the axis was off centre. The p and n nets of each pair now swap tracks at the
axis between vdd shields, the axis device is centred, and the drops are ordered p first. The extracted
differences are −0.05 fF (n0), +0.03 fF (vg), +0.002 fF (int) and +0.07 fF (Cin bottoms), from
`python3 -m meas.strays` on the netlist of `signoff extract`.

**The estimated wire loads were far too small.** The extracted int1 core has 190 fF on each n0 net and 121
to 181 fF on vg, int and the Cin bottoms, against the 5 to 10 fF estimates, much of it Metal3 drops under
other nets' bottom plates. Every bench of the modulator now simulates the extracted core; offset at tt
(no mismatch) moved from −0.001 mV on the schematic to −0.046 mV on the extracted core.

**The offset row fails on the extracted core** (not solved). CI's `signoff run` at a1bdd34, 30 fixed-seed
samples a corner on the extracted int1 core, gave a mean within 0.02 mV of zero but σ of 0.61 mV at tt,
0.56 mV at slow and 0.63 mV at fast, so mean ± 3σ reaches ±1.92 mV against ±0.5 mV; the first cut's
schematic gave ±0.15 to ±0.25 mV. Six samples at tt with the same seeds gave σ of about 0.05 mV on the
schematic (`signoff sim ... offset --samples 6 --schematic`) and about 0.4 mV on the extracted core, so
the layout causes it, not the benches. The p/n strays are balanced (below 0.07 fF), but their size is
not: 190 fF from each n0 and 131 fF from each vg to other nets, against a 2 pF Ccds, so a tenth of the
OTA's own offset is no longer cancelled by the CDS. That is the suspect; it is not yet shown by a run
with the strays removed. The fix to try is a layout with short n0 and vg nets away from the bottom-plate
drops.


**The strays behind the offset (R3-2), found and a redraw tried** (not yet in `layout/int1_cds.py`). Runs
on copies of the extracted netlist (design review R3-2) named two groups: `Cw601`, 9.56 fF from ph1e to the
NMOS cascode gate vbnc, whose track lay above ph1e's, so that ph1e's fall, the instant n0 is frozen, kicked
vbnc by about 0.36 V; and the strays from n0 and vg to o1, h3 and h4 (n0–o1 27.3 fF, vg–o1 21.5 fF a half).
Channel 1 also ran ibias between ph1 and ph2 (20.7 and 20.6 fF) and cmc, vbpc and tail beside clocks; and
the second group lies mostly under the capacitor array, where each column's Metal3 drops were sorted by net
name, so that h3, n0, o1 and vg ran side by side at 0.97 µm pitch for about 80 µm. The CDS suppression run
(tt, no mismatch, 5 mV in series with both extracted fingers of one input gate, offset with and without it,
in scratch copies of the offset bench): 9.35 on the layout as committed (−0.0462 and −0.5811 mV).

The redraw tried: channel 1 laid in groups (OTA bias and inner nets; n0 and vg; clocks, rst and the DAC's
switched nodes; signal nets) with a vss shield track between groups, tied by the NMOS row's mirrored vss
stubs; each column's drops ordered o1, int, h3, h4, b, bi, vg, n0 (mirrored for the other half); vg lowest
in channel 2. The cell grows from 149.0 × 266.6 to 149.0 × 271.6 µm; `signoff run signoff/int1_core.toml`
passed (DRC 0, LVS match, pm_int1 89.8 to 93.0°, the layout fault caught). From the new extracted netlist,
per half: vbnc–ph1e 0.02 fF (9.56 before), vbnc to all clocks 0.28 (10.8), ibias–ph1 and –ph2 1.11 and
1.18 (20.67, 20.57), n0–o1 7.75 (27.27), n0–h4 and –h3 0.71 and 0.67 (11.27, 10.84), vg–o1 1.52 (21.45),
vg–h4 and –h3 2.81 and 1.22 (3.77, 1.83); some rose: vg–ph1b 5.85 (2.58), n0–ph2eb and –ph1eb 2.17 and 1.86
(1.10, 0.95). DR-3's p/n differences stay small: n0 −0.032, vg −0.013, int −0.021, bi −0.063 fF. CDS
suppression 70.7 (−0.0013 and −0.0720 mV). Offset (`signoff sim ... offset`, fixed seeds): at tt with 30
samples σ 0.099 mV, mean ∓ 3σ −0.351 to +0.245 mV (met); at slow with 6 samples −0.347 to +0.266 mV; at
fast with 6 samples −0.574 to +0.434 mV (missed). Single samples with further strays moved to ground point
next at n0 and vg against what moves in ϕ2 (int, the clocks, bi, b): tt sample 2 went from −0.224 mV to
−0.138 with n0 and vg to bi, b and int grounded and to −0.023 with every stray removed; fast sample 2 from
−0.304 to −0.106 with n0 and vg cut off from every other net. About 2.6 fF of the remaining n0–o1 coupling
is the Ccds units' Metal5 bottom plates 0.6 µm beside Cint's; a 1.2 µm gap took n0–o1 to 5.16 fF in a
trial build. The redraw is not in the committed layout yet: it has not been through CI's count windows,
whose numerics change with every stray (R3-3).

## Sequencer flow

**Hold repair ran out of buffers in clock tree synthesis.** The first SDC gave the clock one uncertainty
of 1 ns, which OpenSTA applies to hold checks as well as setup. After the tree was built, 50 endpoints
missed hold by up to 0.82 ns at the fast corner, and the repair stopped at its buffer limit with 103 hold
buffers inserted (RSZ-0060). A 1 ns jitter of the tester's clock moves both edges of a register-to-register
hold check together, so the SDC now sets 1 ns for setup and 0.05 ns for hold. Hold repair after the tree and after global
routing then found no hold violation (RSZ-0033), and the worst hold slack is 0.126 ns at fast.

**The kit's KLayout deck failed the routed block on 15 density rules.** `make drc` of the flow (the
minimal deck) reported the global densities of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 and the
800 × 800 µm coverage ratios, each once over the whole 143 µm block; no width, space or enclosure rule
fired. These rules hold over a chip with its fill, which this block cannot meet on its own. `meas/flow.py`
prints them on their own line and does not count them in `violations`, where every other rule of the deck
is counted. They must be met at chip level with the kit's fill.

## Model

**The written loop equation and the circuit differ on int2's delay.** The architecture writes
x2[n+1] = x2[n] + c2·x1[n+1] − b2·y[n] ("int2 does not delay"), but int2 samples o1 in ϕ1 and transfers it
in ϕ2, so it takes the x1 of the previous transfer: both integrators delay. Only that timing gives the
NTF (1 − z⁻¹)² with b2 = 2·b1·c2. `model/tisra_model.sv` follows the circuit. Its ideal loop gives 84.4 dB
at −6 dBFS (about 82.5 dB with the equation as written, from a Python check of the two loops; the
architecture quotes 81.0 dB); the window counts are the same either way.

**Two slips tried as the second circuit fault did not move the model's SNDR.** The fault that the
specification asks for must fail a row of the model. On copies of the project, with the model bench at
slow (`signoff sim ... model --corner slow`): ota_fc's NMOS sinks with their gates on ibias instead of the
CMFB's cmc gave sndr_db 84.31 dB, and the NMOS cascode bias diode with its W and L swapped (4/0.5 µm for
0.5/4 µm) gave 84.08 dB, against 83.84 dB as committed and the 76 dB limit: the leak, settling and noise
that the model takes from its block decks change too little. The fault is still to be found
(`faults` in `signoff/pending`).

