# Design failures

Each entry is a failure met while designing the first cut, with its cause and its fix. Figures
come from block simulations on the schematic at the corner named.

## Converter and bias

**A plain NMOS output mirror had 78 kohm of output resistance.** The kit's NMOS shows strong
drain-induced barrier lowering even at L = 12 um, so the ring supply's swing bent the copy by
about 0.08% of span. Fix: a regulated cascode at each output, 27 Mohm over 0.45 to 0.8 V.

**A wide-swing cascode on the input side pushed devices into triode (0.12 to 0.26% nonlinearity).**
There is no room between the pair drain (0.29 V at most at ff_hot) and a cascode over the load.
Fix: the cascode was dropped and the output regulator holds the mirror drain instead.

**NMOS subtraction sinks on the pair drains added 0.066% nonlinearity.** Their output conductance
against the logarithmic swing of that node bends the transfer. Fix: PMOS sources at the regulated
mirror drains (0.045% at tt).

**Converter noise was 87 uV, mostly flicker.** Fix: loads and mirrors at L = 6 um (75 uV at tt).
What remains is thermal noise set by the headroom of the pair's drains.

**The bias mirror gave 8 to 12% too much current.** Its copies sit at 0.5 to 0.9 V against a
0.35 V diode. Fix: cascoded copies.

**A 1 uA OTA bias copy drawn as one 4 um finger against 10 um fingers gave 0.68 uA.** The
compensation zero moved and the phase margin at ss_cold fell to 26 degrees. Fix: equal finger
widths. The loop's phase margin depends on the OTA bias current, which remains a hazard.

**The converter took 1.9 us to start from 0 V.** 30 pF of PMOS gate capacitance follows VDD up the
ramp and was discharged by only 10 uA. Fix: a 20 uA converter reference and L = 4 um (0.8 us), for
about 2.6 uV more noise.

## Loop amplifier

**A wrong sign in the current-injection formula gave a false notch in the loop gain.** Fix: the
formula was checked on a loop with a known answer first.

**The nulling resistor does not track the second stage's 1/gm across corners.** At ff_hot the
rsil is about 30% high while the second stage's gm falls, and with the copy device in weak
inversion this leaves 46.8 degrees at the top ring current on the block bench. Not fixed yet.

**The recovery leg trips between 0.29 and 0.45 V across corners.** The spread is one NMOS
threshold. A resistive reference would compensate it but needs megohms, which rsil at 7 ohm/sq
makes impractical. Not fixed yet.

## Rings and round-trip counter

**The first ring ran 27 to 88 MHz with VR of 0.49 to 0.59 V at tt and 0.39 to 0.49 V at ff_hot.**
It had too much charge per volt, and wide devices hold VR low. Fix: 12 fF of cap_cmim per node
and 2/5 um inverters (30.7 to 104.7 MHz over 14 to 56 uA at tt).

**Narrower ring devices made the odd-order bend worse (0.25 to 0.3% of span, rings alone).** They
run in stronger inversion, so VR climbs more per microamp. Fix: the widths were kept and the ring
and buffer PMOS wells moved to VDD, whose reverse body bias lifts VR by about 0.05 V and narrows
its range. The rings alone still bend 0.15 to 0.22% (A - B), above their 0.12% budget.

**A stepped-current bench scattered by 0.4%.** Its time step was coarse and its averages did not
span whole multiples of the counter's four-cycle pattern. Fix: 50 ps maximum step, 120 ns of
settling and whole multiples of four cycles.

**Transmission-gate flip-flops clocked from the phase-0 buffer gave C 2.6 ns after the edge at tt,
against 2.37 ns.** About 24 gates loaded CLKIN and gave a 1.3 ns edge. Fix: clocked-inverter slaves
with CLKIN on their NMOS clock devices. Wire estimates inside the counter then slowed C from 1.9 to
2.7 ns, which larger output stages took back.

**At ss_cold the counter's rising outputs settle 2.6 to 3.1 ns after the edge at the top of the
span, against a quarter period of 2.6 ns.** The NMOS threshold (about 0.6 V) is close to VR there,
and the local clock inverter switches late. A faster master clock and a shorter channel were tried;
the shorter channel miscounted. Fix in the logic: C is read 5 to 11 steps after phase 0 rises and
D elsewhere, which leaves 1.5 steps for C and 0.7 steps for D at that corner.

## Samplers and logic

**A latch hung directly on the StrongARM outputs made 5 mV decisions follow the previous output.**
The latch's PMOS gates loaded those nodes by its state. Fix: two inverters, in the same state every
cycle, between the StrongARM and a NAND latch.

**Input capacitance was 5.4 fF with a 1.5 um pair.** Fix: 1.2 um, 4.4 fF.

**Icarus accepted `$fstrobe($signed(d))` at compile time and refused it at run time**, so under
d_cosim no code file appeared. Fix: an intermediate signed wire.

**The whole-channel run read two clock edges per cycle.** The logic's input bridge had two
thresholds, and a clock between them reached Icarus as unknown, so 0 to X and X to 1 were both
rising edges. Fix: one threshold at half the supply.

## Simulation

**The first whole-channel run timed out.** It simulated 2.6 us of 5.48 us in 40 minutes. About 1000
PSP devices are evaluated at every Newton iteration, and 0.1 ns as the longest step held the
simulator back while the rings started. Fix: a longer maximum step (0.5 ns; the ring frequency
moved by 4 parts in 10^5), shorter tuning-curve, loop and start-up runs, and time limits that fit
the CI budget. The rates are in `doc/simulation_cost.md`.

## Corners

**Runs stopped on a too small time step during power-up.** The steps bench at ss_cold stopped at
41 ns, one tuning-curve mismatch sample at 305 ns and the start-up run from TUNE at VDD at ss_cold
at 87 ns, the last two at node ibias, where the bench's ideal 10 uA source feeds the unpowered
bias diode. Gear integration carries the steps bench past that point at ss_cold, but it made the
whole-channel run 1.5 to 2 times slower, beyond what CI allows, so the bench keeps the
trapezoidal rule and the row stays open. All three stay open until the benches get a bias source
with a real output impedance, which removes the cause.

**The noise bench found no operating point at ss_cold.** The static rings defeat gmin and source
stepping. Fix: a 10 Gohm shunt on every node and Gear integration.

**At ss_cold the ring at the top of the span runs at 107 MHz and its round-trip counter misses
edges.** The converter's span is 26% wider at ss_cold (rsil lowest), which takes that ring past the
95 MHz at which the counter was checked. The position is then misread by whole rounds. Not fixed.

**The tuning-curve bench's first window opens before the ring at -FS runs at ss_cold.** That ring
starts after about 0.85 us, and the window opens at 0.72 us. Not fixed: the bench needs its first
level to end at 1.1 us, with longer windows against the samplers' beat.

**At ff_hot the loop's crossover lies above 30 MHz, the highest tone.** The loop bench then has no
unity-gain point to report. Not fixed: the bench needs tones up to about 60 MHz, clear of the
50 MHz clock.

**The start-up bench refused its own tt run as still drifting.** At mid-scale both rings still
wander by about 0.2% after 1 us (run ci1), and the check on the last 0.3 us allowed only 0.25%.
Fix: the check allows half of the 1% settling band; a test with a ring 1.5 MHz off at the end still
fails. The cause of the slow common motion is not yet known.

## Ring core layout

**The 31.6 um decoupling capacitor could not be drawn.** The kit's cap_cmim generator stops at
30 um a side. Fix: two 22.33 um capacitors in parallel on each ring supply, which keep the area
and perimeter capacitance of the 31.6 um square (1.503 pF).

**The first layout script had about 1000 Magic DRC errors, all at vias.** Magic paints a via as its
contact area only, without the metal enclosure that the cut needs. Fix: every via is painted with
0.05 um of metal around it on both layers (0.35 um of TopMetal1 around TopVia1).

**A node capacitor's via left a 0.1 um metal3 notch beside the gate's via stack (M3.b).** Fix: the
via to metal4 is stacked on the gate's own via stack.

**The substrate tap's pSD came within 0.32 um of the ring NMOS (pSD.j, 0.33 um).** Fix: the tap
moved 0.15 um further from the devices, under the middle of the ground rail.

**A gate via stack came 0.175 um from a PMOS gate pad (M1.b).** The pad had been widened towards
the source side to carry the gate line away from the drain. Fix: the PMOS row moved up by 0.1 um.

**At ss_cold the tuning-curve run on the extracted core gave no figure.** The drawn ring nodes carry
8.3 to 9.5 fF of wiring against the 3.1 fF estimate, so the rings run about 6% slower (30.2 to
106.9 MHz at tt against 32.2 to 114.1 MHz). At ss_cold ring B at the bottom of the span falls to
about 17 MHz and leaves two rising edges in the bench's 130 ns window, where the measurement needs
three (run `tcnl_ss1`). The schematic core gives 18.7 MHz there and a figure of 3.45%, most of it
from level 0, which is read while ring A is still starting (run `tcnl_ss_sch`). Not fixed: the
bench needs longer windows and a settled first level.

## Loop amplifier and converter dynamics, second cut

Figures below are from the schematic. Those marked as an AC estimate come from a .ac deck with
double injection in which each ring is replaced by its measured DC load; the others name their run.

**With the 40/2 um starving devices the loop missed both of its rows.** TUNE then carries 1.3 pF,
and the 9 uA second stage put its pole near 20 MHz: 4.35 MHz at the lowest ring current at ss_cold
and 55.0 degrees at the highest at ff_hot (AC estimate). Fix: a 30 uA second stage whose output
device is 75/0.25 um, so that its gate adds 0.13 pF to the first stage instead of 0.5 pF at
150/0.5 um, with a 3.1 pF Miller capacitor and a 3.2 kohm nulling resistor: 63.0 to 87.6 degrees
and 6.2 to 27.3 MHz over the three corners (runs loop2_tt, loop2_ss_cold, loop2_ff_hot).

**A nulling resistor above about 4.5 kohm made the loop cross near 50 MHz.** Above the second-stage
pole the amplifier's gain flattens at gm1 Rz, and with gm_MC RY up to 7 at ff_hot the loop gain
then stays above 1 up to the next poles: 23 degrees at 4.5 kohm and -10 degrees at 6 kohm (AC
estimate). Fix: 3.2 kohm, about 2 / gm2. The corners already carry rsil at its extremes (lowest
at ss_cold, highest and hot at ff_hot) and keep 63 and 64 degrees, and 19% either side of the drawn
value still leaves 58 degrees at ff_hot (AC estimate), so the resistor need not track the second
stage.

**Voltage injection alone read the phase margin 6 to 28 degrees high.** Near the crossover the
amplifier's output impedance is 0.2 to 0.5 times that of TUNE, and the voltage-injection gain is
then T (1 + Zs / Zl) + Zs / Zl: 83.8 degrees at 17.8 MHz against 69.8 degrees at 21.6 MHz for
loop A at +FS (run loop1_tt). Fix: the loop bench injects a voltage and a current at interleaved
tones and combines them, and prints the impedance ratio. Its tones now reach 62 MHz, which also
fixes the missing crossover at ff_hot noted above.

**The noise post added PSP's listed noise sources, which do not add up to the device total.** With
the ring supplies loaded, one converter tail listed idid at 64 uV against its own total of 25 uV,
and the sources of all devices added up to 273 uV against an inoise_total of 108 uV. Fix: the post
adds the device totals, which match inoise_total within 3%.

**At ss_cold the noise bench's static rings drew I0 only near VR = 1.04 V.** The loop amplifiers'
input then left its common-mode range and TUNE sat at 0.09 V, so the bench read 15.8 mV (run
noise2_ss_cold). Fix: 20 kohm of rsil from each ring supply to ground; VR sits at 0.51 to 0.65 V
and the counted terms do not move (107.3 uV without the load and 106.6 uV with it at tt).

**The slow settling mode was the converter's bias line.** About 15 pF of PMOS gate starts at VDD
after the supply ramp; the 20 uA reference slewed it for 0.4 us and then settled it with a 105 ns
time constant, leaving 0.1% of I0 at 1 us. Fix: a 40 uA reference, 0.03% at 0.7 us. With the
loops and the core (no samplers), a step of a seventh of the range from -FS then settles to 0.01%
of span within 240 ns at every corner, and the ring at -FS starts within 0.02% by 0.8 us.

**A fast full-range pulse lost 13% of its ring phase.** Pulse bench at tt with an undegenerated
input pair (run pulse1_tt): 98.8%, 95.4% and 87.3% of the DC transfer's phase kept for a fifth,
three fifths and the whole range, 5.6% after two-point correction. A deck with the loops and the
core showed the cause: for a 5 ns rise the first stage switched fully (Y - VR reached -0.22 V
against a linear range of about 50 mV), so the integrator no longer integrated the current error.
MC then delivered 7.5% less charge than the converter took, and the ring, which gets the MS current
less that difference, got 2 Q_MC - Q_in, 85% of it. With a 100 ns rise it kept 99%. Fix: split
tails of 16 uA with 14 kohm between the pair's sources, linear over about 0.27 V: 98.6% kept and
0.70% after correction at tt (run pulse3_tt), with loads at 40/2 um for the pair's headroom and
56.6 to 81.3 degrees and 6.6 to 19 MHz over the three corners (runs loop4_tt, loop4_ss_cold,
loop4_ff_hot). Still above 0.3%, and worse at ss_cold, where ring A
keeps 90.7% of a full-range pulse (run pulse3_ss_cold); the degeneration costs 8 to 12 uV of noise
per loop. Not fixed.

**The pulse bench cannot measure ss_cold.** There the rings run at 10 to 12 MHz at their slow end,
so a 0.2 us DC window holds two cycles and the post refuses it (run pulse3_ss_cold). Windows long
enough would take the run to about 3.9 us, 17 CPU-minutes. Not fixed.

**The converter's loads keep 14 mV of saturation margin at ff_hot.** They are diodes at L = 6 um,
whose threshold is 0.08 V at ff_hot, so VDS - Vdsat stays near the threshold. Shorter loads raise
it only to 20 mV at 4 um and 25 mV at 3 um, and a narrower input pair, which would give the loads
room, takes the tails' margin at ss_cold to 24 mV at 80 um and below zero at 40 um (conv bench
variants). Not fixed.

## Benches

**The bench's ideal bias current stopped the ss_cold runs at power-up.** Fix: the current ramps
with the supply over its 20 ns in every transient bench. At ss_cold the start-up run (both start
states), a tuning-curve run and the steps run (5.48 us, about 51 CPU-minutes) then reached their
ends (runs `bench/startup_ss1`, `bench/tcnl_ss1`, `bench/steps_ss1`, schematic). Where the
start-up bench steps the supplies in 1 ps, a current stepped with them stopped the tt run at
1.17 us on a too small time step at node ibias (run `bench/startup_tt2`), so the current now keeps
its 20 ns ramp there too, and the tt run reached its end (run `bench/startup_tt3`).

**A least-squares line through a ring's edge times is biased by the round-trip counter's
four-cycle pattern.** Over eight cycles of a 9, 11, 10, 10 ns pattern it reads 0.33% fast. Fix:
each phase of the pattern gets its own time offset in the fit, which removes any pattern that
repeats every four cycles.

**At ss_cold the tuning-curve windows held too few cycles.** The slower ring runs at 16.8 MHz at
the end levels and 29.5 MHz next to them (run `bench/tcnl_ss1`), so a 400 ns window held six
cycles. Fix: windows of 540 ns at the end levels, 310 ns next to them and 230 ns inside, which hold
eight cycles of the slower ring at every corner. The run then lasts 4.75 us and took 20 minutes at
tt, 24 at ff_hot and 28 at ss_cold with six to eleven runs sharing the machine, over the 20
CPU-minutes that a run may cost at ff_hot and ss_cold.

**The tuning-curve bench resolves only 0.28% of span at tt, 0.43% at ff_hot and 1.1% at
ss_cold.** The two halves of one level's window disagree by up to 0.24 MHz at tt and 1 MHz at
ss_cold, where a ring runs near 100 MHz (runs `bench/tcnl_tt2`, `bench/tcnl_ff2`,
`bench/tcnl_ss2`, schematic). The sign changes from level to level, so it is not the loop's lag
after the step. It is the wander of the ring's phase at its beat with the sampling clock, which the
samplers' kickback on VR causes, and it is slowest for a ring near 50 or 100 MHz. Not fixed: longer
windows do not fit the run's time, so the bench waits for the kickback to be taken off VR.

**The start-up drift reads the same beat.** At ss_cold about one four-cycle group in five is
1.5% fast (every 0.31 us or so), so a quadratic fit over the last 0.3 us reads 2.2 to 5.6% of
span (run `bench/startup_ss1`). Not fixed, for the same reason.

**TUNE never reaches the supply at over-range.** At tt the starved ring stops with VR at 0.40 V
and its TUNE creeps to 0.94 V, the loop amplifier's upper output limit, at under 10 mV per 100 ns
(run `bench/over_tt1`). Fix: the over-range check takes TUNE as at its rail when it rises by less
than 10 mV in the last 100 ns of the phase. The -2 FS phase needed 0.55 us for that at tt.

**The code does not recover within 12 cycles after over-range.** At tt the 4-cycle mean is back
within 1 LSB 18 cycles after +2 FS and 16 after -2 FS (run `bench/over_tt2`): the ring that ran at
144 MHz is back in about 7 cycles, but the stopped ring restarts only after about 12, while its
TUNE slews down from 0.94 V, and its loop takes 5 more. At ss_cold both rings run at 64.8 to 65.6 MHz 0.1 us after each return,
but the logic reads every other advance a round (28 steps) high and raises ovr, as in the steps
run there (29.5%, run `bench/steps_ss1`). Not fixed: the loop amplifier's slew and the round-trip
counter at ss_cold.

**A starved ring is not always stopped at over-range.** At ff_hot ring A still runs at about
12.5 MHz at -2 FS with its TUNE at 1.03 V, and at +2 FS ring B's VR falls to 0.30 V, where the
recovery leg trips and restarts the ring for about 50 ns near 0.65 us (run `bench/over_ff2`). A
stopped ring's phase also crosses zero at some clock edges. Fix: the over-range check takes a ring
as out of range once it has gone 46.7 ns (an advance of 6 steps a sample) without an edge,
ignores crossings within 5 ns of another, and judges ovr from two clock periods later; the first
phase lasts 0.9 us.

## Round-trip counter and sampler kickback, second cut

**The round-trip counter on VR misses its read window at ss_cold (attempt 1 of RV-6).** At the top
of the span it settles 1 to 2 steps past the decoder's window (counter margin -1.06 steps, run
cnt_ss_cold). The counter was moved to VDDD behind a PMOS-input comparator that restores phase 0
from its 0..VR swing. The comparator and counter settled within 1.2 steps from 20 to 150 MHz at
tt and within 2.6 steps up to 252 MHz at ss_cold, but every whole-channel run of the kick bench
with it stopped on a too small time step (at nodes ibias, clkin, qb7, qb8 and inp, 0.6 to 1.4 us
in), with the trapezoidal rule, with Gear, with more iterations per step and with a 1 pF bias
line, while the same deck with the counter on VR ran to its end. The counter went back on VR, and
the row stays open with that record. Two tuning-curve mismatch samples of run ci4, with the counter
on VR, later stopped the same way at node ibias (3.7 us in), so the comparator was not the only
cause: the stops follow the bench's ideal bias input, which is still open.

**Removing the counter from VR made the rings 20% faster.** It had drawn about 8 uA from VR at the
top of the span. Larger node capacitors (3.3 um, then 4.5 um squares) took the span back; they
went back to 2.85 um with the counter.

**The start-up bench passed a ring that never settled.** Its settling time was the last moment
the frequency lay outside 1%, which at ss_cold was the end of the run (1.78 us, under the 2 us
row), because the four-cycle frequency wanders by 1.5% there. Fix: a frequency still outside its
band in the final window is refused.

**The kick bench's windows held too few cycles of the slow ring.** At 0.77 FS ring B runs at
40 MHz, eight cycles in 0.2 us, one short of two whole four-cycle groups. Fix: 0.25 us windows.

## Round-trip counter at ss_cold, third cut

**Driving the D slaves' PMOS clocks from phase 0 itself slowed C (attempt 2 of RV-6).** In a cell
run of the rings, counters and sampler input loads fed from current sources into VR, D settled 0.6
to 0.8 step sooner at the top of the span at ss_cold, but C settled up to 1.7 steps later (4.1 to
5.8 steps at 134 MHz, runs cell_base_lite and cell_v1_ss). The D clocks and masters moved 12.6 um of
gate onto phase 0, whose slower edge delays the C slaves' NMOS clock devices. Fix: the D clocks stay
on the restored clock and its inverter was widened from 0.6/1.5 um to 1.5/2 um, which brought D from
4.8 to 4.2 steps there with C unchanged (run cell_v2_ss).

**C crossed 5 to 7.5 steps after the rise once every beat of the ring with the sampling clock.**
This gave the -1.06 step margin of run cnt_ss_cold (6.06 steps again in run cnt_ss_cold_base, 7.5
steps in run cell_dbg_base), while the other edges settled within 4.4 steps. A count slave is opaque
while phase 0 is low, so its outputs are held by the keepers alone, and those outputs are also the
count masters' inputs. When the samplers' clock rose near phase 0's fall, the kick and the charge of
the opening master lifted a held low by up to 0.18 V. The 0.2 um keepers took nanoseconds to pull it
back, and the 0.4 um NMOS pass gate, near its threshold at VR 0.72 V, left the master at mid-level
when phase 0 rose. Run cell_dbg_base also missed one count when phase 0 rose 1.6 ns after the
clock's fall. Fix: NMOS keepers of 0.6 um on the count outputs and 0.8 um NMOS pass gates into the
count masters. C then settled within 3.3 steps and D within 4.2 steps from 20 to 139 MHz, with no
late crossing (run cell_v3_full_ss, samplers included).

**The wider keepers and pass gates loaded VR.** The counter drew 0.1 to 0.9 uA more from VR over the
span (1.8 to 5.3%, 21 uA in all at 85 uA of ring current), and the ring ran 1.0% slower at the same
current (runs cell_base_lite, cell_v3_lite_ss, cell_base_tt and cell_v3_lite_tt). Fix: the count
slaves' output stages went from 2/5 um to 1.6/4 um. At tt the counter then draws within 1.0% of the
earlier counter and the ring runs 0.2% faster at the same current (runs cell_base_tt,
cell_v4_lite_tt), and at ss_cold within about 1% (runs cell_v2_full_ss and cell_v4_full_ss, and
cell_base_lite against cell_v2_ss). C still settles within 3.2 steps in the whole channel, though
one edge of run cell_v4_full_ss settled at 4.2 steps at 56 MHz, where run cell_v3_full_ss had none
past 3.3.

**With the counter fixed, the decoder's windows left about 1 step at ss_cold.** D settled 3.99 steps
after the fall at the top of the span (run cnt3_ss_cold), against a window from 5. Fix: C is read 6
to 12 steps after phase 0 rises and D elsewhere. The counter post now also takes the margin from
each window's end to the first bit change after the next edge. The counter then settles 2.18, 2.44
and 2.78 steps inside its windows at ss_cold, tt and ff_hot, and changes again 3.2 steps or more
after they close (runs cnt4_ss_cold, cnt4_tt, cnt4_ff_hot).

## Sign-off time, third cut

**The whole run did not end within CI's two hours.** The clean-clone run of the second cut
(commit 454d80f) was stopped at 7200 s while the channel's faults were still running. Causes: the
core's configuration ran its three tuning-curve runs beside the channel's eight runs, ten ngspice
runs on eight cores; the core's tuning curve was the channel's deck again (the whole channel with
its 22 clocked samplers, 20 to 28 minutes a run); the open-loop reference was that deck too; and
the steps and over-range runs carried the logic through XSPICE bridges, which cost 1.8 times
their run time. Fixes: the configurations run one after the other on every core; the core's
tuning curve and the open-loop reference run the core without the samplers, each sampler input
as its gate capacitance (4.5 to 5 minutes a run at tt against about 20, runs `sp/core_tt`,
`sp/open_tt`); the steps and over-range runs record CLK and the sampler outputs and their posts
replay the words through the logic in Icarus, with the same wrapper and the same codes file.

**Looser tolerances did not buy time.** On the first microsecond of the tuning-curve deck at tt
(runs `speed/*`, four runs sharing the machine), a relative tolerance of 3e-3 stopped at 246 ns on
a too small time step at a sampler output, and a truncation tolerance of 14 instead of 7 saved 9%
(191 s against 209 s). Neither was taken.

**The samplers' input capacitance was over-estimated.** The size comment said 4.4 fF; the charge a
saff input takes over a 0.25 V ramp is 1.18 fF per volt in reset and 1.95 fF while it evaluates
(`make saff-cin`, tt). With the clock running the kickback returns about as much charge as the
gate takes, so the net charge per volt is near zero.

## Settling within a tuning-curve level, second cut

Figures below come from the converter, loops and bias on their schematics with the ring core
extracted from its layout, counters on VR and sampler inputs as capacitors (no kickback). The runs
named step_* are a one-step deck of that circuit (+3/4 FS to +FS at one time, back at a later time,
VR, Y, TUNE and nbias saved); the runs named tcnl_* are the core's tuning-curve bench. A four-cycle
group is the frequency over four consecutive rising edges of phase 0, which removes the round-trip
counter's pattern; span is that of the difference of the two rings, as in the tuning-curve bench.

**The core's levels moved within their windows by up to 0.15 MHz near 100 MHz (resolution 0.126% of
span at tt).** Most of it was the simulator's own error. At the benches' setting (0.5 ns longest
step, reltol 1e-3) the four-cycle frequency of the ring near 105 MHz scattered by 0.29 MHz (0.19% of
span) from group to group and read 0.09 MHz high on average (run step1); with reltol 1e-4 it
scattered by 0.03 MHz, and by 0.03 to 0.05 MHz with a 0.1 ns longest step (runs step_rt, step_dt01).
With reltol 1e-4 the first four-cycle group that starts 120 ns or more after a step of a quarter of
full scale lies within 0.014% of span of the level's later groups at tt and within 0.009% at
ss_cold, at both ends of the span and before any change to the circuit (runs step_rt, ss_base): the
loop itself settles in time. The core's tuning-curve bench with reltol 1e-4 and the bias change
below read a resolution of 0.032% and a nonlinearity of 0.132% at tt, and 0.030% and 0.252% at
ss_cold, where its long windows now hold enough cycles (runs tcnl_acc_fix1_tt,
tcnl_acc_fix1_ss_cold). At the benches' setting the same circuit read 0.166% and 0.180% at tt (run
tcnl_fix1_tt), against 0.126% and 0.247% before the change: there the figure is the simulator's
scatter. The circuit before the change, with reltol 1e-4, read 0.021% and 0.133% at tt (run
tcnl_acc_base_tt), so at tt the whole of the bench's lost resolution was the simulator's. Not fixed
in the benches: reltol 1e-4 costs about three times the run time (11.9 against 4.0 minutes for the
core's tuning curve at tt, 15.3 minutes at ss_cold). reltol 3e-4 left a scatter of 0.06 to 0.08 MHz
near 100 MHz for about the same cost (run tt_fix1_rt3).

**The loop amplifier's bias node settled in 145 to 165 ns.** nbias carries about 250 um2 of 4 um
gates (tails and output sink) and was fed by 1 uA: 0.8 us after power-up it was still 4.3 mV low at
tt and, at 0.6 us, 14.5 mV low at ss_cold. The amplifier's offset (about 3.9 mV, which takes about
1% of the ring current through RY) follows its bias current, so the ring current drifted by 12.5 nA
(about 0.02% of span) between 0.94 and 1.25 us at tt (run step_rt), and ring A at +3/4 FS drifted
from 91.55 to 91.38 MHz (0.1% of span) between 0.63 and 1.15 us at ss_cold (run ss_base), at the
time of the tuning curve's first level; ring B fell with it (27.35 to 27.21 MHz), so the difference
of the rings moved by only 0.02% of span. Fix: a 4 uA diode leg (four 2 um PMOS copy fingers, four 1
um NMOS diode fingers, the tails and sink unchanged). nbias is then flat within 0.03 mV from 0.6 us
at ss_cold and at tt, and ring A at ss_cold stays within 0.04 MHz from 0.71 us (runs tt_fix1,
ss_fix1). The amplifier alone on a .ac deck at ss_cold, 1.4 pF on its output, gives the same gain
within 0.01 dB from 1 to 10 MHz before and after. The loop bench at ss_cold read 57.0 to 78.2
degrees and 5.76 to 16.95 MHz, input pair margin 0.104 V (run loop_fix1_ss_cold), against 56.6 to
81.6 degrees and 5.93 to 16.92 MHz, 0.102 V before (run loop_base_ss_cold); its loop gain at 4 MHz
agrees within 4%, and the lower unity-gain readings at the low end come from its 8 MHz points, which
differ by 6 to 14% between the two runs while the amplifier's own gain is unchanged. At ff_hot it
read 61.6 to 71.2 degrees and 11.5 to 18.5 MHz, pair margin 0.45 V (run loop_fix1_ff_hot). Noise
100.05, 81.73 and 133.0 uV at tt, ss_cold and ff_hot, as before within 0.01 uV (runs noise_fix1_tt,
noise_fix1_ss_cold, noise_fix1_ff_hot against noise_base_tt, noise_base_ss_cold, noise_base_ff_hot).
The change matters for start-up and for each ring on its own, not for the difference of the rings,
in which the two loops' common drift cancels.

**What remains inside a level is a beat between the two rings.** With reltol 1e-4 the four-cycle
frequency of a ring at 59.6 MHz, while the other runs at 78.5 MHz, wobbles by about +-0.04 MHz
(+-0.026% of span) with a period of about three of its cycles, the difference of the two frequencies
(18.8 MHz) seen once a cycle (run tcnl_acc_fix1_tt, levels 3 and 5; +-0.035 MHz at a constant +FS/4
in run beat_conv). With the converter replaced by two ideal sinks the slower ring ran at 61.6 MHz
and scattered by only +-0.02 MHz, the simulator's floor, with no three-cycle pattern (run
beat_ideal): this points at the converter's shared nodes as the path, but the frequencies differ, so
it is not conclusive. Not fixed.

**The over-range phases were too short for TUNE to reach its limit.** With the benches' bias
source through 20 Mohm and 1 pF, TUNE still rose by 10.9 and 11.6 mV in the last 100 ns of the +2 FS
and -2 FS phases at tt (0.9 and 0.55 us, run sp/overrange_tt2), over the post's 10 mV, so the post
refused the run. Fix: phases of 1.1 and 0.75 us; recover_cycles then read 12 at tt (run
sp/overrange_tt3, counter of the second cut).

**The logic's replay first refused the words of power-up, and printed unknowns.** At 14 ns VDDD was
still ramping and a sampler output lay at 0.556 V, which the replay refuses as undecided (run
sp/overrange_tt2). Fix: before the logic's reset is released its sample registers are held, so
those words are only thresholded at half the supply. The replay bench also started its input
vector at 0 with no edge, so no asynchronous reset reached the logic and the first codes line read
x; it now goes from unknown to 0 at time 0, as at a channel's power-up.

**The core's ideal loop was too slow at the low end of the span.** With the integrator at 20 uS the
slower ring's two half-windows differed by up to 0.25 MHz after a step (resolution 0.26% of span,
run sp/icore_tt2); gm_MC RY is only about 4 at 9 uA, which put the loop's unity gain near 5.7 MHz.
Fix: 40 uS (resolution 0.041%, run sp/icore_tt3).

## Samplers' kickback, third cut

**Charge-cancelling dummies met both kick rows but made whole-channel runs stop (attempt 1 of
RV-8, taken back).** The saff's input pair went from 1.2 to 0.6 um, and each input also drove a
0.6/0.13 um PMOS with source and drain on clock_bar (well on VDDD), whose channel is on in reset and
off in evaluation, opposite to the input pair. On one saff driven through the ring buffer's sizes
from an ideal 0.6 V VR, the charge into VR per rising clock edge went from -1.26 to +0.11 fC at tt
(-0.94 to +0.24 fC at ss_cold, -1.61 to +0.09 fC at ff_hot), and clock to Q for 10 uV grew from 3.41
to 4.30 ns at ss_cold, inside the 10 ns evaluation half-period (runs saff_tt, saff_ss_cold,
saff_ff_hot against edge_*). The kick bench at tt read a shift of 0.068% (row 0.35%) and a wander
of 0.155% (row 0.18%) against 0.61 to 0.66% and 0.24 to 0.32% before (run kick_d06). But with the
benches' ideal bias source then in use, the counter bench stopped at 0.246 us and the tuning-curve
bench at 0.286 us at tt on a too small time step reported at node ibias (runs cnt_tt_d06,
tcnl_tt_d06). The stop falls on a clock edge (285 ns), while ibias itself lies smooth and still
within 0.1 mV of its course (run ib2/probe). On the first 0.45 us of that deck the stop went away
with ibias held by a voltage source, and with the bias source's 20 Mohm and 1 pF line (runs
ib2/volt, ib2/line), but not with device bypass off (run ib2/nobypass). The same stop, with the old
saff and the 20 Mohm source, still ended a tuning-curve run at ss_cold at 4.73 us (run
sp/tcnl_ss). Not fixed: the saff went back to its second cut until the stops are understood,
since a stopped run leaves a row without a figure; the kick rows stay open with the figures of the
second cut. The dummies also cancel slightly too much at every corner (the charge changes sign),
so 0.5 um dummies are the next size to try.

## Time-step stops, third cut

**Whole-channel runs at tt stopped on a too small time step.** In the clean-clone run ci5 the
tuning-curve run at tt stopped at 2.585 us, the loop run at 25.7 ns, the kick run at 1.265 us and
the over-range runs at 1.085 us (tt) and 2.111 us (ss_cold), each 0.3 to 0.7 ns after a rising
edge of the sampling clock, while the samplers resolve. ngspice names the first node that fails its
convergence test, here ibias or inp, which is not the cause: ibias lay smooth up to the stop (run
ib2/probe). At the loop run's stop at 25.7 ns the count samplers of both rings (C0, C1, D0, D1)
were balanced, out_p and out_n within 2 to 17 mV of each other at about 0.59 V (run st/probe): at
power-up the counters' outputs C and CN are still equal, so these latches start from their exact
balance point, where the latch's Jacobian is singular, and the two rings are mirror images at
mid-scale. On that run (60 ns of it, runs st/*) xmu = 0.49, 0.45 or 0.4 and Gear integration
passed the stop; an ideal bias source without the 20 Mohm and 1 pF, itl4 = 100 and gmin = 1e-10 did
not; the loop amplifier or the round-trip counter of the second cut, each put back alone, also
passed it. But xmu = 0.49 moved the tuning curve's stop at tt from 2.585 to 0.645 us (run
st2/xmu); with Gear the tuning curve at tt stopped at 65.8 ns and the over-range run at 306 ns
(runs gear/tcnl, gear/overrange). A latch whose inputs are equal has no preferred side in the
simulator, while a drawn one has; 3% more wire capacitance on one side of every saff passed the
loop's stop but the tuning curve at tt then stopped at 0.605 us (runs st/asym, st2/asym). At the
tuning curve's stop at 2.585 us, 0.3 ns after the clock edge, every one of the 22 saffs was still
in reset, both outputs at -10.7 mV (run st2/probe): that stop comes as the 22 tails switch on
together, not from a balanced latch. With reltol 1e-4 the tuning-curve run at tt passed the first
0.7 us, where the xmu, Gear and asymmetry trials had stopped, in 373 s against about 210 s at the
default tolerance (run st3/trap_rt4), and with Gear and reltol 1e-4 in 489 s (run st3/gear_rt4);
with reltol 1e-4 it also ran through 2.7 us, past the ci5 stop at 2.585 us, in 1844 s, about 2.2
times the default run's rate (run st3/trap_rt4_long). Not fixed: reltol 1e-4 everywhere, which the
tuning curve's resolution also needs, is the next step, and the CI's time must first be found
for it.

## Time-step stops and bench cost, fourth cut

**The stop is not a node's fault and was not found.** A 60 ns piece of the loop bench at tt
reproduces the ci5 stop at 25.70 ns in 19 s (runs dbg/*). At the last good point, 0.5 ns after the
clock's rising edge and before the bias had come up, the count samplers C0, C1, D0 and D1 of both
rings sat near their balance point (out_p and out_n near 0.59 V and within 6 mV of each other, the
D inputs 0.3 uV apart), and both rings
were in the same state to eight digits. Each of these passed the stop: no samplers at all, no
count samplers, no node samplers, the clock held, a 0.05 ns longest step; KLU in place of Sparse
1.3 did not. After the stop every device's operating point reads NaN. With only one stop in sixteen
start-ups whose ramps differed by 1 ns each (runs fam/default), the stop is a rare event of the
numerics and not a circuit fault that a bisection can find; it was not root-caused.

**Fix: the samplers as the ring sees them, and reltol 1e-4 where the stops were.** The saff is now
its StrongARM front end with the isolating inverters (cells/saff_front.spice) and the set-reset
latch with its buffers around it. The benches that judge rings and loops (tcnl, loop, kick, startup,
pulse) include benches/sampler_front.inc, which clocks a front end on every ring node and stands the
latches, buffers and count samplers in as their capacitance: 400 of the channel's 1085 devices
leave those runs. The same 0.6 us of the tuning curve at tt took 105 s with the whole samplers and
74 s with their front ends at reltol 1e-3, and 187 s against 139 s at reltol 1e-4 (runs cost/sp3,
cost/slim3, cost/sp4, cost/slim4, four runs sharing the machine). In a first trial the
tuning-curve, loop and kick decks set reltol 1e-4. The loop run at tt then ran through: phase margin 59.3 to 71.5 deg, UGF 9.52
to 18.7 MHz, pair margin 0.272 V (run s2/loop_tt, 966 s). The tuning-curve run at tt ran through
its 4.06 us in 1495 s and at ss_cold through 5.03 us in 2040 s (runs s2/tcnl_tt, s2/tcnl_ss_cold,
five to seven runs sharing the machine).

**reltol 2e-4 for the tuning curve and the loops.** Ten mismatch runs and three corners of the tuning
curve at 1e-4 would have added about 70 CPU-minutes to a sign-off already near its 90 minutes. At
2e-4 the tuning curve ran through at tt (nl_pct 0.138% against 0.137% at 1e-4, 1235 s), ff_hot
(0.203%, 1253 s) and ss_cold (0.237%, 1639 s against 2040 s at 1e-4), and the loop at tt read phase margin 59.3 to 71.6 deg, UGF
9.52 to 18.7 MHz and pair margin 0.273 V in 664 s (runs s2/tcnl2_tt, s2/tcnl2_ff_hot,
s2/tcnl2_ss_cold, s2/loop2_tt). Those two decks set 2e-4; the kick deck, one run at tt, keeps 1e-4.
The over-range run at tt also ran through at 1e-4 (recover_cycles 14, run s2/over4_tt) but took
1960 s against 6 to 14 minutes at 1e-3, which the CI cannot afford; it stays at the default, with
its stop.

**A kickback dip counted one ring edge twice.** In s2/tcnl_tt ring B at level 7 read 40.28 MHz in
the first half of its window and 53.29 MHz in the second, nl_pct 3.25%. At 3.5653 us, a clock edge,
ring B's phase crossed zero, dipped to -3.7 mV and crossed again 0.11 ns later. Fix: ring crossings
count with 0.1 V of hysteresis (measure::rising_crossings, tests in tests/measure.test.tcl); the
same run then reads nl_pct 0.137% and level 7 40.288 MHz. The counter's and the over-range posts
keep plain crossings: at +2 FS a starved ring's swing shrinks under 0.1 V while it still runs, and
with the hysteresis the over-range post missed its last in-range cycles and refused a sample at
365.2 ns that carried no ovr (run s2/over4_tt); it skips crossings within 5 ns of the one before
instead, and on the same run reads recover_cycles 14.

**The tuning curve's resolution is the kickback's beat now.** With reltol 1e-4 and the hysteresis
the two halves of a level at tt still differ by up to 0.36% of span (level 5, ring A 79.69 and 79.00
MHz in its halves), and by 0.059% at ss_cold: the samplers' kickback modulates the ring at its beat
with the clock (RV-8), and a half-window of 100 to 165 ns does not average the beat out. Not fixed:
it goes with the kickback.

**Start-up drift is the circuit's.** At reltol 1e-4 the start-up run at tt read a drift of 0.073%
(cold start) and 0.279% (dead start) over the last 0.3 us, against 0.025% and 0.085% at 1e-3 (runs
s2/startup4_tt, s2/startup_tt): the frequency still rises 1.5 to 1.8 us after the supply, and the
tighter tolerance does not remove it. The start-up bench stays at the default tolerance. Not fixed.

**The kick bench's last level had too few cycles.** Ring B at its slowest level ran at 35.6 MHz,
eight crossings in the 0.25 us window, where the wander needs nine (run s2/kick_tt). Fix: 0.4 us a
level and 0.3 us windows.

## Pulse energy, third cut

Figures below come from the schematic with the ring core extracted from its layout. The runs named
pulse/core_* and pulse/b2_* are the converter, loops and core alone on the pulse bench's input plan
(benches/pulse_core.sp, samplers as their input capacitance, default tolerance, about 6 minutes a
run), pulse/core_* on the bench's old plan and pulse/b2_* on the new one. The runs named pulse/fix*
are the channel's own pulse and loop benches. A ring's loss is its summed excess cycles less what its
DC transfer gives for the same input.

**The pulse bench read ring A's first level while ring A was starting.** From 0 V at -FS ring A ran
first 0.588 us after the supply at tt, inside the first level's window (0.58 to 0.78 us), with a
first cycle at 103 MHz. The level read 47.57 MHz against 46.05 MHz over its settled last 150 ns, so
the DC transfer expected 0.17 to 0.19 cycles more of ring A in every pulse, a loss that did not grow
with the height and made the smallest pulse the worst (0.751%, run pulse/core_base_tt; 0.763% in
ci5 at tt). An input filter then looked worse (1.40% with 10 pF across the inputs, run
pulse/core_f10p_tt), because it removed the real loss and left the false one. Fix: the rings start
at mid-scale, the first level begins at 0.7 us, and each level settles for 120 ns. The same circuit
then read 0.673% (run pulse/b2_base_tt), all of it from the full-range pulse, which kept 98.6%.

**The pulse bench could not measure ss_cold.** The slow ring runs at 11 to 15 MHz there, so the
0.2 us window of the last level held two cycles (run pulse/core_base_ss, old plan). Fix: the last
level lasts 0.57 us and is measured over 0.45 us, and the baseline over 0.5 us, which hold five
cycles at 11 MHz. The run lasts 3.76 us instead of 3.09 us. The post's tests add a ring at 12 MHz at
+FS, which reads its known answer, and one at 7 MHz, which is refused.
With the input filter below, the core at ss_cold now gives a figure, 0.592% against 0.3%: the
full-range pulse keeps 98.7% (run pulse/b2_f2_ss). The channel's pulse bench was not run at
ss_cold.

**The converter's rising output lost charge.** In a full-range pulse Y of loop A fell from 0.54 to
0.33 V, 0.2 V below VR, and the output cascode's gate followed its source and drain through their
capacitance faster than the 1 uA regulator could hold it. The mirror drain fell 0.14 V below the
diode, to 0.12 V, and output A delivered 2.9% less charge than its DC transfer (run
pulse/b2_base_tt), while the falling output B kept its charge within 0.2%. Loop A's integral of
Y - VR stayed within 0.1% of the pulse's charge, so the loop amplifier was not the cause.

**Faster converter regulators cost 5 degrees of loop phase margin (attempt, taken back).**
Regulators of 8 uA (1 uA before) cut output A's loss to 0.34% (0.76% with 4 uA; runs
pulse/b2_reg8_tt, pulse/b2_reg4_tt). Output A then moved faster, Y of loop A went 0.26 V below VR,
near the edge of the loop amplifier's linear range (about 0.27 V), its integral of Y - VR moved by
0.5% of the pulse's charge, and the figure was 0.529% (run pulse/b2_reg8_tt). With the input filter
below as well the core read 0.070% (run pulse/b2_r8f2_tt), but the channel's pulse bench read
0.305% at tt and 0.369% at ff_hot (runs pulse/fix1_pulse_tt, pulse/fix1_pulse_ff_hot), and the loop
bench at ss_cold read 52.0 degrees for loop A at +FS against 55 (run pulse/fix1_loop_ss_cold): loop
A's gain at 8 to 12 MHz rose by 10%, which moved its crossover from 16.8 to 17.6 MHz. The regulator current was the only difference
between the two runs, which points at the converter's output impedance at Y. Taken back: with the 1 uA regulators
and the filter the same bench read 57.4 degrees (run pulse/fix2_loop_ss_cold).

**Wider loop amplifier tails (attempt, not taken).** With the 8 uA regulators, tails of 24 uA a
side (16 uA before) read 0.223% at tt and 0.027% at ff_hot on the core (runs pulse/b2_r8t24_tt,
pulse/b2_r8t24_ff). At 32 uA loop A overshot by 0.3 V after a full-range rise and ring A gained
6.5% (1.23%, run pulse/b2_r8t32_tt). The larger tails also raise the amplifier's systematic offset
(Y - VR from -3.6 to -5.3 mV at the bottom of the span, -7.1 mV at 32 uA) and its gain. The loop
bench was not run on them, and the regulators they were tried with cost the phase margin above.

**An input filter halves Y's excursion.** 4 kohm of rsil in series with each input and 2 pF of
cap_cmim across them put a 20 ns pole (with the 1 kohm source) before the converter. Y of loop A
then stays within 0.14 V of VR in a full-range pulse, output A loses 1.1% of its charge instead of
2.9%, and the core reads 0.198% at tt (run pulse/b2_f2_tt; 0.405% with 1 pF, run
pulse/b2_filt1p_tt). The filter lies outside both loops: the loop bench at ss_cold read 57.4 to 79.7
degrees, 6.58 to 16.8 MHz and a pair margin of 0.105 V (run pulse/fix2_loop_ss_cold), against 57.3
degrees, 6.01 MHz and 0.107 V in ci5, before the loop bench's samplers changed. It adds 11.5 uV
of noise in 1 MHz before the other terms, and it takes 0.8% of the gain at 1 MHz. The noise bench read 100.96 uV at tt (run
pulse/fix2_noise_tt, 100.05 uV before in run noise_fix1_tt), and the loop bench read 59.4 to 71.4
degrees, 9.51 to 18.7 MHz and 0.273 V at tt and 61.6 to 71.8 degrees, 11.5 to 18.4 MHz and 0.451 V
at ff_hot (runs pulse/fix2_loop_tt, pulse/fix2_loop_ff_hot).
On the channel's pulse bench, samplers clocked, the filter read 0.354% at tt and 0.293% at ff_hot
(runs pulse/fix2_pulse_tt, pulse/fix2_pulse_ff_hot). At tt the worst point is the smallest pulse,
which read 1.6% over its DC transfer (0.05 cycles), within the bench's resolution below. At ff_hot
ring A kept only 97.2 to 98.6% of each pulse, which the two-point correction takes out, and ring B
97.7 to 100.2%. Not fixed at tt.

**The pulse bench resolves about 0.1 to 0.2% of the largest pulse at the default tolerance.** The
two halves of a level's window differ by up to 0.3 MHz with the samplers clocked (ring A at 77 MHz,
run pulse/fix1_pulse_tt), and with a 100 ns rise, where the loops follow, the core still read
0.177% once its first level was read over its settled last 150 ns (run pulse/core_slow_tt, old
plan). Figures within that of the 0.3% row are not resolved by the bench. Not fixed.

**What was taken.** The bench's new plan and its post (mid-scale start, a longer last level, 3.76
us a run) were taken into the product; the converter's input filter was not. The filter slows the
edge that the loops see instead of keeping them linear for the 5 ns rise, it did not meet the row at
tt, and the tuning-curve, steps, start-up, over-range and kick benches were not run on it (its 20 ns
could cost the recovery a cycle). The row stays open.

**The pulse run at ss_cold stopped at power-up.** With the sampler front ends and the default
tolerance the pulse run at ss_cold stopped on a too small time step at 0.254 us (run ci6), before
its first level; the tt and ff_hot runs ran through. Not fixed: the pulse deck has no tighter
tolerance yet, which would cost about 1.5 times its 8 minutes a run.

## Over-range recovery, fourth cut

All runs here are schematic with the ring core extracted from its layout, the whole plan of
benches/overrange.sp (+2 FS for 1.1 us from power-up, mid-scale, -2 FS for 0.75 us, mid-scale)
unless a run is called a fast run: the same plan with 0.3 us mid-scale phases, the samplers' front
ends (benches/sampler_front.inc), no logic, and the converter's outputs through ammeters, built in
build/ and not committed. Five to seven runs shared the machine.

**reltol 2e-4 lets the over-range run through at every corner.** With `.option reltol=2e-4` the run
at tt took 667 s and read recover_cycles 14 after +2 FS and 14 after -2 FS, as at 1e-4 in 1960 s
(run over/or_tt1; 729 s in run over/probe_tt, the same deck with the loops' internal nodes saved as
well); ss_cold took 777 s (run over/or_ss1) and ff_hot 687 s, recover_cycles 8 and 9 (run
over/or_ff2). The deck now sets 2e-4. At ss_cold the post reads 15 cycles after +2 FS and refuses
the -2 FS phase: the code is back only after 15 of its 22 samples, later than the post's final 8, so
the row has no figure there; 15 is the count after both returns.

**The converter, not the loop, sets the recovery: its output cascode's regulator winds up while the
output is clipped.** At +2 FS the B side of the converter copies less than the 45 uA it subtracts,
so its output goes to zero, the mirror drain mb rises to 0.64 V above the diode's 0.21 V, and the
regulator drives the cascode's gate gb to 0 V. Back at mid-scale its 1 uA tail lifts gb at 2.4 V/us:
the output sinks under 1 uA for the first 100 ns, 13.5 uA at 160 ns, 32 uA at 200 ns and its final
34.6 uA from about 220 ns (fast run over/fasti_tt1, tt; the same after -2 FS on the A side; that run
carried the floor leg below, which does not reach the converter). The parts of the 14 cycles at tt
after +2 FS (run over/probe_tt):
- 0 to 100 ns, converter: Y_B stays at VR_B (0.46 V) and TUNE_B at 1.00 V; the loop has no error to
  act on.
- 100 to 180 ns, converter with the loop following: the rising converter current drains VR_B through
  RY from 0.46 to 0.26 V while TUNE_B slews from 1.00 to 0.74 V.
- about 175 ns, recovery leg: VR_B passes its 0.37 V trip and the leg pulls TUNE_B to 0.65 V; ring
  B's first edge comes at 194 ns and it runs at 66 to 70 MHz (final 69.9 MHz) from 209 ns, while the
  converter reaches 5% (1 LSB) of its final current at about 200 to 210 ns. The loop's own delay
  behind the converter is thus at most about 10 ns.
- The running ring A falls from 142 MHz to within 1 LSB (3.6 MHz) of its final 70 MHz in about 75
  ns.
- The logic: a sample taken at one clock edge reaches d two clock periods later, and the 4-cycle
  mean adds the sample that straddles the restart: 13 samples are off, the post reads 14.

The loop amplifier is not saturated in over-range: its first stage sits at 0.798 V against 0.807 V
in balance, and TUNE creeps at under 10 mV per 100 ns toward the point where MC carries the
converter's zero current (1.00 V at tt, 0.80 V at ss_cold). There is no Miller windup to undo. At -2
FS ring A's VR sits lower (0.39 V), the leg trips sooner and ring A runs from 159 ns, but the post
reads 14 all the same. At ss_cold ring B starts at 209 ns, overshoots to 126 MHz off the leg's kick
and runs 4 MHz slow for three cycles before it settles at 61.3 MHz: 15 cycles (run over/or_ss1).

**At ff_hot the converter never clips, and the starved ring runs.** Its span is narrower, and at +2
FS its B side still sinks 3.8 to 4.1 uA (fast run over/fasti_ff0; ring A at -2 FS runs alike): the
loop holds TUNE at 1.028 V, where MC carries that current, VR at 0.38 to 0.39 V, and the ring runs
at about 11 MHz (edges at 0.730, 0.825, 0.912, 1.002 and 1.087 us, run over/or_ff2), under the 21.4
MHz of the in-range window, with ovr on every sample. It is neither leakage nor the loop letting go:
the loop follows the converter. Nothing is wound up, and the code is back in 8 and 9 cycles. The
recovery leg trips once, at about 0.6 us with VR_B at 0.265 V, while the converter's output still
rises from 0 to 4 uA after power-up; that is the restart near 0.65 us noted in the first cut. The
edge at 1.002 us that the post refused in run ci6 (default tolerance) is this ring's regular edge,
90 ns after the one before at reltol 2e-4. The ci6 wave was not at hand, so what crossed zero within
46.7 ns before it there is not known; the next find is the likely cause.

**The over-range post took the samplers' kickback on a stopped ring for its edges.** A ring that has
stopped rests at its DC point, every node near the inverters' trip point, so its differential phase
sits within about 20 mV of zero, and each clock edge kicks it by 10 to 16 mV. In run over/or_tt1
ring B's phase rested up to 21 mV below zero from 0.42 to 0.70 us (+2 FS) and crossed zero 15 to 20
ns apart with the clock (every 20.0 ns from 0.50 us); the post's plain crossings took this for a
ring at 50 MHz and began to judge ovr only at 0.752 us. In run over/conv4_ss_cold a crawling ring A
crossed three times within 11 ns at 2.115 us, two of them 7 ns apart, beyond the post's 5 ns skip,
so ring A counted as in range until 2.17 us. This is what the note on plain crossings (Time-step
stops and bench cost, fourth cut) read as a starved ring whose swing shrinks under 0.1 V while it
still runs. Fix: the post counts crossings with 30 mV of hysteresis, above the kickback and below
the swing of any ring that runs, and keeps the 5 ns skip. With that, the stopped ring B at tt is out
of range from power-up, and the post then judged the sample at 365.2 ns, where both rings were still
stopped after power-up (ring A starts at about 0.45 us at tt) and the logic read a 28-step advance
from both, with no ovr. A stopped ring's sampled position near its trip point is noise, not an
advance; start-up is the start-up bench's row. So the post now judges each over-range phase from the
running ring's first cycle in range (0.454 us at tt, 0.255 us at ss_cold, 0.383 us at ff_hot; at
once in the -2 FS phase) and refuses a phase where it never runs. It judges more samples than before
(30 against 15 after +2 FS at tt, runs over/or_tt1 and over/probe_tt) and reads the same
recover_cycles on every run here. Tests in tests/posts.test.tcl: a stopped ring kicked across zero
every 10 ns (out of range, and its recovery read), a ring running with a +-0.05 V swing (still in
range, refused), power-up with both rings stopped (a sample before the running ring starts not
judged, one after it refused), and a running ring that never runs (refused); the old post fails the
kicked ring, the sample before the running ring starts and the ring that never runs. That the logic
flags no ovr on stopped rings whose phases rest at the trip point is a find for the logic: in
over-range proper the stopped rings here rested up to 21 mV off zero and read advance 0, with ovr.

**A floor leg in the loop amplifier (attempt, not taken).** A replica of a sixteenth of MS with its
gate on TUNE against 0.25 uA lifted the first stage's output by eight times the replica's shortfall,
so TUNE stopped where MS still carried about 2 uA (0.871 V at tt) and the starved ring ran at about
6 MHz instead of stopping. Recovery was no faster: ring B ran in range from 224 ns against 209 ns
without it (fast runs over/fast_tt1 and over/fast_tt0), because a running ring holds VR up, the
recovery leg no longer trips, and TUNE then follows the converter's current instead of being pulled
down. With a faster converter (below) it was mixed: ring B within 1 LSB of its final frequency from
137 against 146 ns, but ring A from 153 against 122 ns (fast runs over/fastx_tt1, over/fastx_tt0).
It added the replica's gate to TUNE, so it was left out and the loop amplifier is unchanged; the
loop bench was not run on it.

**A converter fix, for the converter's own cell.** In a copy of the converter in build/ (not the
product cell) with the regulators' tails at 4 uA instead of 1 uA, the output came back from about 50
ns, reached 32 uA at 100 ns and settled by 140 ns, and ring B ran within 1 LSB of its final
frequency from 146 ns and ring A from 122 ns (fast run over/fastx_tt0). On the whole plan it read
recover_cycles 10 and 9 at tt, 10 and 10 at ss_cold and 7 and 7 at ff_hot (runs over/conv4_tt,
over/conv4_ss_cold, over/conv4_ff_hot), within the row's 12. A clamp that keeps gb from falling
below the cascode's threshold while the output is clipped may do the same without a larger tail (not
tried). Not fixed here: the converter is another cell's work, and its tails' noise, the pulse row
and the loop bench were not run on the copy. The row stays open at tt (14) and ss_cold (15).

## Pulse energy, fourth cut

Figures below come from the schematic with the ring core extracted from its layout, on the
channel's own benches (runs pulse/*), unless they are marked as the converter deck. That is the
converter alone in a scratch deck (runs pw/*, not kept): its outputs held at 0.6 V, or pulled
0.2 V down for 20 ns as Y is in a full-range pulse, a 5 ns rise from -FS to +FS and a 200 ns
return, and each output's charge over 450 ns against its DC transfer. Its .ac variant gives the
converter's admittance at Y at +FS, which is compared with RY and 0.1 pF beside it. This is
attempt 4 on the pulse row.

**The pulse deck at reltol 2e-4 runs through at ss_cold.** The deck now sets reltol 2e-4, as the
tuning-curve and loop decks do. It read 0.776% at tt in 8.2 CPU-minutes and 2.321% at ss_cold in
8.9 CPU-minutes (runs pulse/rt2_pulse_tt, pulse/rt2_pulse_ss_cold, six to seven runs sharing the
machine), both within the 12 CPU-minutes a corner. At ss_cold ring A kept 92.0% of the full-range
pulse and ring B 99.0%, against 97.4% and 99.6% at tt.

**The slow regulator damps the loop, which is why 8 uA cost phase margin.** With 1 uA regulators
the converter loads Y with 6 to 10.5 uS of conductance from 8 to 16 MHz at ss_cold (0.2 uS at
1 MHz), where the regulator no longer holds the cascode gate. An 8 uA regulator still holds it
there and leaves -0.4 to 2.3 uS. Y's impedance then rises by 8 to 11% and lags by 2.3 to 4.4
degrees more at 12 to 16 MHz (converter deck, runs pw/ac_base_ss_cold, pw/ac_reg8_ss_cold). This
is the 10% gain rise and the 5-degree loss of run pulse/fix1_loop_ss_cold, so the loop's phase
margin depends on the regulator staying slow there.

**A linearized regulator alone did not keep the charge.** Split tails of 3 or 5 uA with 44 to
120 kohm between the pair's sources keep the regulator's transconductance near that of the 1 uA
pair and out of slew. On the converter deck output A kept 97.8 to 99.5% of its charge at tt, against
96.7% with 1 uA, and the closer a variant's admittance at Y came to that of the 1 uA regulator, the
more it lost. Degeneration also lowered the regulator's DC gain, which left 10 to 16 mV between the
mirror drain and the diode and moved the converter's gain by up to 1.6%. Not taken.

**Attempt 4: a hold capacitor from each cascode gate to the diode node, and 10 uA regulators (taken
back).** The capacitor (1 pF of cap_cmim) divides the gate's coupling to Y and to the mirror drain,
and moves the gate with the diode as the input moves. The tail of 10 uA (two 10 um fingers like the
bias diode, loads scaled to match) keeps the regulator out of slew. On the converter deck output A
kept 99.62% of its charge at tt, 99.51% at ss_cold and 98.35% at ff_hot, against 96.70, 96.45 and
90.17% with 1 uA, and output B 100.22, 100.27 and 100.63% (100.11, 99.93 and 102.13% before). The
capacitor also brings back the phase that the faster regulator takes. Against the 1 uA regulator,
Y's impedance is 4.3 to 8.7% higher from 4 to 40 MHz and within 0.8 degree in phase from 8 to 40 MHz
at all three corners, where 8 uA alone lagged by up to 6.4 degrees. The converter's DC nonlinearity
with Y following VR over 0.5 to 0.75 V stays at 0.044% (converter deck).

The capacitor was first drawn 25.8 um square (runs pulse/a4_*), and with it the start-up run at tt
stopped on a too small time step at 65.7 ns of the dead start, at node ibias (run
pulse/a4_startup_tt). The same deck cut to 0.3 us ran through with the capacitor at 25.5, 25.7,
25.9, 26.0 and 26.2 um, and with either half of the change alone (runs pulse/dead_*), so this is the
rare stop of the numerics recorded under Time-step stops, fourth cut, not a fault of the circuit.
The capacitor was then drawn 26 um square (1.0 pF). On the channel's benches:

| bench, corner | attempt 4, 26 um | attempt 4, 25.8 um | before |
|---|---|---|---|
| pulse, tt | 0.303% (pulse/a4b_pulse_tt) | 0.415% (pulse/a4_pulse_tt) | 0.776% (pulse/rt2_pulse_tt) |
| pulse, ff_hot | 0.387% (pulse/a4b_pulse_ff_hot) | 0.391% (pulse/a4_pulse_ff_hot) | 0.927% (ci6, reltol 1e-3) |
| pulse, ss_cold | 2.180% (pulse/a4b_pulse_ss_cold) | 2.178% (pulse/a4_pulse_ss_cold) | 2.321% (pulse/rt2_pulse_ss_cold) |
| loop, ss_cold | 56.4 to 79.0 deg, 6.15 to 17.4 MHz, 0.106 V (pulse/a4b_loop_ss_cold) | 56.4 to 79.0 deg, 6.16 to 17.4 MHz, 0.105 V (pulse/a4_loop_ss_cold) | 57.4 to 77.0 deg (ci6), 5.93 to 16.9 MHz, 0.105 V |
| loop, ff_hot | 60.2 to 71.0 deg, 11.95 to 19.5 MHz, 0.450 V (pulse/a4b_loop_ff_hot) | 60.2 to 70.9 deg, 11.96 to 19.5 MHz, 0.450 V (pulse/a4_loop_ff_hot) | 61.7 to 72.1 deg (ci6), 11.6 to 18.4 MHz, 0.451 V |
| noise, tt | 99.0 uV (pulse/a4b_noise_tt) | 99.0 uV (pulse/a4_noise_tt) | 100 uV (ci6) |
| noise, ss_cold / ff_hot | 80.9 / 130.2 uV (pulse/a4b_noise_ss_cold, pulse/a4b_noise_ff_hot) | 80.9 / 130.2 uV (pulse/a4_noise_ss_cold, pulse/a4_noise_ff_hot) | 82 / 133 uV (ci6) |
| conv, tt | 0.044%, tails 0.223 V, loads 0.097 V (pulse/a4b_conv_tt) | 0.044%, tails 0.223 V, loads 0.097 V (pulse/a4_conv_tt) | 0.045%, 0.22 V, 0.097 V (ci6) |
| conv, ff_hot | 0.037%, tails 0.401 V, loads 0.014 V (pulse/a4b_conv_ff_hot) | 0.037%, tails 0.401 V, loads 0.014 V (pulse/a4_conv_ff_hot) | 0.037%, 0.40 V, 0.014 V |
| startup, tt | 0.563 to 0.594 us, 69.71 MHz, drift 0.031 to 0.091% (pulse/a4b_startup_tt) | stopped at 65.7 ns (pulse/a4_startup_tt) | 0.575 to 0.594 us, 70.03 to 70.07 MHz, 0.025 to 0.085% (pulse/base_startup_tt) |
| tcnl, tt | 0.311%, resolution 0.213% (pulse/a4b_tcnl_tt) | 0.300%, resolution 0.212% (pulse/a4_tcnl_tt) | 0.138%, resolution 0.388% (pulse/base_tcnl_tt) |

Each loop entry gives the phase margin and unity-gain frequency over both loops at +FS and -FS,
then the input pair's margin. The "before" runs named base_* ran the committed circuit before this
change in a clean copy; the ci6 loop, noise and conv figures are those listed in the README. The two
capacitor sizes read 0.303 and 0.415% at tt, which is the pulse bench's resolution of about 0.1 to
0.2% of the largest pulse, so neither figure is a pass. At tt the full-range pulse keeps 99.15% on
ring A and 99.82% on ring B (97.45 and 99.59% before), and at ff_hot 99.22 and 99.91%; what the two
point correction leaves is mostly the smallest pulse reading 1.0 to 1.5% high (0.03 to 0.04 cycles),
at the bench's resolution. The loop at ss_cold stays above its 55 degrees but lost about a degree and
is not at the 60 degrees aimed for.

The tuning curve at tt read 0.311% with the 26 um capacitor and 0.300% with the 25.8 um one, against
0.138% on the same deck before the change, so the change misses a row that was met. Most levels
moved by -0.13 to -0.40 MHz, but the two levels near 79 MHz (level 3 of ring B, level 5 of ring A)
moved by -0.69 and -0.67 MHz and ring A near 50 MHz by +0.15 MHz. The two near 79 MHz are the levels
whose window halves differed by 0.6 to 0.7 MHz before the change (the samplers' kickback beating
with the clock, RV-8), and a ring near 50 MHz beats slowest with the clock. The deviations of the
two runs with the change agree within 0.06% of span at every level, in the first halves and in the
second. The figure's change therefore sits at the levels where the bench cannot resolve the
kickback's beat, and the converter alone shows no bend. It is still a miss of a binding row, so the
converter change was taken back and the channel keeps its 1 uA regulators without hold capacitors.
The bench alone moves that far: the circuit before the change, with the bench's bias current 0.5%
low (9.95 uA), which moves most levels by -0.18 to -0.35 MHz and ring A near 50 MHz by +0.15 MHz as
the change did, read 0.304% at tt with the same shape, +0.29 and +0.47% of span at the levels near
50 and 79 MHz (run pulse/base_ib995_tcnl_tt, resolution 0.238%). So the tuning-curve row at tt is
met by the committed circuit only as long as its rings keep their present frequencies, and attempt 4
can come back once the bench resolves the kickback's beat (its change is in the history of this
branch).

The two regulators drew 18 uA more (22 uW at tt), and their tails put about 1 pF more gate on the
converter's bias line, which the start-up run at tt did not notice. The regulator's feedback device
kept 52 mV or more of VDS - Vdsat at 1.1 FS (it was in triode by 14 mV at ss_cold and 43 mV at
ff_hot with 1 uA), but the tail kept only 10 mV at ss_cold (converter deck, operating points at Y of
0.45 and 0.8 V). A 12 or 16 um pair gave the tail 40 to 61 mV, took the feedback device to 19 to 46
mV and lagged Y by 0.5 to 1.1 degrees more, so the 8 um pair was kept. The pulse row stays open.

**What remains is the ring stalling at the start of the rise.** In a full-range pulse at tt Y of
loop A falls 0.255 V below VR and the mirror drain 85 mV below the diode (0.14 V in run
pulse/b2_base_tt), in run pulse/a4_probe_tt, the pulse deck with these nodes saved on the 25.8 um
circuit. Ring A then makes no cycle for 38 ns, falls 2.9 cycles behind its DC transfer, and ends
0.07 to 0.11 cycle short. The ring gets the starving device's current less what RY carries from VR
to Y, and 0.255 V across RY is 16 uA, more than the 13.5 uA that ring A draws at -FS (I0 and modulation of run pulse/a4_conv_tt), so for a while
the ring runs on nothing, which no later excess makes up exactly. At ss_cold Y falls 0.273 V below
VR, to 0.215 V, RY (about 13 kohm there) carries about 21 uA against roughly 13 uA of ring current,
and ring A stops for 55 ns and falls 4.4 cycles behind (run pulse/a4_probe_ss_cold). The cascode
then loses its headroom too (mirror drain 130 mV below the diode). A fast rise from -FS stays linear
only while Y - VR stays below the lowest ring current times RY, about 0.22 V at tt and 0.17 V at
ss_cold, and that needs MC's current to move as fast as the converter's. That is a task of the loop
amplifier, which attempt 4 did not change. A bound on Y alone does not serve: a clamp from VR or
from the supply to Y takes its charge from the ring, or from a source that the ring never sees, so
it loses what it carries.

**Not run on attempt 4:** tcnl at ss_cold and ff_hot, tcnl_mismatch, steps, over-range, kick,
counter, start-up at ss_cold and ff_hot, and the loop at tt. With the change taken back, the channel
is the committed circuit of run ci6, and only the pulse deck's tolerance differs from it.

## Samplers' kickback, fourth cut

Figures below come in two kinds. The runs named saff_edge/* (`make saff-edge`) and edge/* are one
schematic saff on benches/saff_edge.sp: each input driven through the ring core's 1/2.5 um output
buffer from an ideal VR of 0.6 V, 10 fF of wire on each input, clock edges of 110 ps; the charge is
that into the VR source over the 10 ns after a rising clock edge, positive when the buffers return
charge to VR. The runs named kick/* are the channel's own benches, schematic with the ring core
extracted from its layout, one at a time at one corner, sharing the machine with other runs.

**Dummies of 0.5 um cancel the kickback at every corner (attempt 2 of RV-8).** The saff's input pair
went from 1.2 to 0.6 um, and each input drives a 0.5/0.13 um PMOS with source and drain on clock_bar
and its well on VDDD, on in reset and off in evaluation, opposite to the input device. The charge
per rising edge into VR went from +1.29, +0.96 and +1.65 fC (1.2 um pair, runs edge/base10p at tt,
ss_cold and ff_hot) to +0.63, +0.37 and +0.81 fC with the 0.6 um pair alone (runs edge/p06d0) and to
+0.03, -0.13 and +0.09 fC with the dummies (runs saff_edge/tt, saff_edge/ss_cold, saff_edge/ff_hot);
over the reset half-period it is -0.004, +0.15 and -0.06 fC. 0.45 um dummies left up to +0.16 fC
(ff_hot, runs edge/p06d045), 0.55 um up to -0.18 fC (ss_cold, runs edge/p06d055): the ratio of dummy
to input charge moves with the corner, and 0.5 um holds the largest residue smallest. The third
cut's -1.26 fC at tt is this deck's +1.29 fC with the opposite sign convention. With the dummies a
saff input takes 1.40 fF in reset and 1.48 fF while it evaluates (`make saff-cin`, tt; 1.18 and 1.95
fF with the 1.2 um pair), which the light sampler (benches/sampler_front.inc) now gives the count
lines.

**Clock to Q.** From the 50% point of CLK at the saff to the 50% point of Q, 12 fF on Q: 3.64 ns at
most for 10 uV at 0.3 V at ss_cold (3.06 ns with the 1.2 um pair), 1.51 ns at tt and 0.94 ns at
ff_hot; for a full-swing input through the ring buffers 0.39 ns at least at ff_hot, 0.56 ns at tt
and 0.93 ns at ss_cold (runs saff_edge/*). The dummies themselves add under 0.02 ns; the narrower
pair adds the rest. The clock buffer's delay from CLKIN is not in these figures.

**Both kick rows are met at tt.** The kick bench read a shift of 0.094% (row 0.35%) and a wander of
0.142% (row 0.18%), against 0.635% and 0.282% in run ci6 (run kick/kick_tt, 626 s). The worst wander
is ring B at 35.5 MHz, whose four-cycle wander is 0.088% with the clock held, the simulator's own
scatter at reltol 1e-4.

**The tuning curve's resolution is 0.071% at tt, 0.050% at ss_cold and 0.037% at ff_hot.** Against
0.388, 0.074 and 0.753% in run ci6 (runs kick/tcnl_tt, kick/tcnl_ss_cold, kick/tcnl_ff_hot, reltol
2e-4, 555, 760 and 582 s). Nonlinearity 0.147, 0.229 and 0.102%; span 29.93 to 106.51 MHz at tt,
15.26 to 102.47 MHz at ss_cold and 49.44 to 114.17 MHz at ff_hot (the span rows hold at tt only).
Two mismatch samples at tt read a resolution of 0.072 and 0.047% with a nonlinearity of 0.146 and
0.170%, against 0.153 to 0.571% and 0.149 to 0.271% in the ten samples of ci6 (run kick/tcnl_mc2_tt,
seed as signoff draws it, the three runs one after the other in 1560 s). At reltol 1e-4 the run at
tt read 0.059% (nonlinearity 0.139%, run kick/tcnl_rt1_tt, 604 s, a diagnosis only). The halves no
longer differ by a beat whose sign changes from level to level: at 1e-4 the second half of every
inner level lies above the first by 0.018 to 0.059% of span, most at levels 4 and 5 near mid-scale,
where both rings move by 0.02 to 0.05 MHz within the window in opposite directions. Since every
level is a step up, this reads as a slow tail of the settling after each step rather than kickback;
a plan with steps down as well would tell. Not fixed.

**The other ring benches at tt.** The loop bench read phase margin 59.3 to 71.4 deg, unity gain 9.57
to 18.6 MHz and pair margin 0.274 V (run kick/loop_tt, 308 s; 59.3 to 71.6 deg, 9.52 to 18.7 MHz and
0.273 V in ci6). The pulse bench read 0.436% against 0.811% in ci6 (run kick/pulse_tt, 240 s; row
0.3%), and 0.869% at ff_hot against 0.927% (run kick/pulse_ff_hot, 261 s). The start-up bench, at
the default tolerance, read a drift of 0.133% (cold start) and 0.147% (dead start) against 0.025 to
0.085% in ci6 (run kick/startup_tt, 188 s); at that tolerance the simulator's own scatter of a
ring's frequency is of the same size (section Settling within a tuning-curve level, second cut), so
this run does not say whether the dummies moved it.

**The full-sampler decks at the default tolerance stop more often (not fixed).** The counter and
steps runs at tt stopped at the same point, 345.682 ns into their common start at -FS, on a too
small time step reported at node ibias (runs kick/counter_tt, 53 s, and kick/steps_tt, 59 s). The
sampling clock crossed half the supply at the saffs 0.44 ns before (345.244 ns), and the saffs were
regenerating: at the last good point out_p and out_n of each of the twelve probed stood 0.12 to 0.41
V apart, the count inputs C and CN 7 to 19 mV apart at 0.14 to 0.16 V, VR at 0.42 V while the loops
still started up, and ibias rose smoothly, by 32 uV over the last 6 ns (run kick/probe_tt). The time
step had grown to 100 ps through the regeneration, and the next step failed at every size down to
6e-22 s. In reset the difference out_p - out_n alternated in sign from step to step by about 1 mV,
the trapezoidal rule's ringing. The over-range run at tt, at the default tolerance and with its own
start, ran through (recover_cycles 14 against 12, run kick/overrange_tt, 435 s), where ci6 stopped
at 1.085 us. On the first 600 ns of the counter deck at the default tolerance, with the supply ramp
at 16 to 23 ns, the saff of this cut stopped in five start-ups of eight and the second cut's saff in
two of eight (runs kick/fam/new_*, kick/fam/old_*, ngspice on the counter deck as signoff wrote it;
every stop 0.68 to 0.78 ns after a rising clock edge): the stop is not the dummies' alone, but in
this sample they made it more frequent. As a diagnosis only, reltol 2e-4 ran all eight start-ups of
this cut through (runs kick/fam/rt2_*, 95 to 111 s each), ran the counter bench through with a
margin of 2.57 steps and a top ratio of 1.129 (run kick/counter_rt2_tt, 578 s; 2.46 and 1.129 in
ci6), and ran the steps bench through with an error of 0.146% of full scale, 0.784 mW and a span of
42.9 LSB, as in ci6 (run kick/steps_rt2_tt, 1325 s). Not fixed: the counter and steps decks keep the
default tolerance, so at tt they give no figure with this saff.

**Stops at ss_cold and ff_hot (not fixed).** At reltol 2e-4 the loop bench at ss_cold stopped on a
too small time step reported at node ibias at 252.417 ns (run kick/loop_ss_cold, 26 s), where ci6
ran through with the second cut's saff. This stop is not at a clock edge: the saffs' clock had risen
7.1 ns before (245.31 ns) and would fall 2.6 ns later, every probed saff had decided (outputs at the
rails), and the time step stood at its 0.5 ns maximum. Both rings were still starting from power-up,
each at a VR of 0.922 V and identical to three digits, their node pairs 0.03 to 0.38 V apart (run
kick/loop_probe_ss_cold). As a diagnosis only, reltol 1e-4 ran through: phase margin 57.3 to 72.0
deg, unity gain 6.30 to 16.9 MHz, pair margin 0.106 V (run kick/loop_rt1_ss_cold, 437 s; 57.4 to
77.0 deg, 5.93 to 16.9 MHz and 0.105 V in ci6). At ff_hot the bench ran through at 2e-4: 61.3 to
72.8 deg, 11.7 to 18.4 MHz, 0.453 V (run kick/loop_ff_hot, 340 s). The counter bench at ss_cold, at
the default tolerance, ran through: margin 2.21 steps, top ratio 1.149 (run kick/counter_ss_cold,
309 s; 2.16 and 1.150 in ci6). At ff_hot it stopped at 1.20528 us, node ibias, 0.28 ns after the
clock source's rising edge and 3 ns after the input's step from -FS to +FS (run kick/counter_ff_hot,
157 s). The over-range run at ss_cold stopped at 2.1803 us, node ibias, 0.2 ns after the clock
source fell (the saffs going into reset), in the -2 FS phase (run kick/overrange_ss_cold, 369 s; ci6
stopped at 2.111 us). The steps run at ss_cold ran through at the default tolerance: 0.510% of full
scale, 49 LSB, 0.680 mW (run kick/steps_ss_cold, 758 s; 0.477% and 48.7 LSB in ci6); its over-range
flag is raised in 55 of the samples the post reads: all 28 of the -FS level, 5 in the settling after
the first step and 22 of the 28 of the +FS level, where the faster ring advances 28 to 30 steps a
sample at 102 MHz; the codes of those levels stay right. Whether ci6 raised them too was not
checked. At ff_hot the steps run stopped at 2.38529 us, node ibias, 0.29 ns after the clock source
rose, in the second level (run kick/steps_ff_hot, 287 s); as a diagnosis only, at reltol 2e-4 it ran
through with an error of 0.271% of full scale, 36.2 LSB and 0.893 mW (run kick/steps_rt2_ff_hot,
1371 s; 0.493% and 36.2 LSB in ci6), and the over-range run ran through with recover_cycles 9 (row
12; run kick/overrange_ff_hot, 349 s), where ci6 refused the run because the starved ring B
restarted at +2 FS.

## Start-up drift, fifth cut

**The start-up drift is the kickback's beat and the simulator's scatter, not a slow tail.** The
fourth cut's note read the larger drift at reltol 1e-4 as the circuit still settling. The
start-up deck's cold start was run again with every node saved (a `build/` copy of
`benches/startup.sp`, first start only, schematic with the ring core extracted). From 1.2 to 1.8 us
every slow node is still: TUNE moves by at most 4.6 uV, the loop amplifier's bias and the
converter's regulator nodes by under 12 uV, and the 200-ns means of VR and Y move by 0.1 mV up and
down, not one way (runs drift_tt, drift_ff). The same start with the sampling clock held low
separates the two causes. The start-up post's fit over the last 0.3 us reads:

| run | tolerance | clock | ring A, four-cycle frequency from 0.9 us | drift |
|---|---|---|---|---|
| drift4_tt | reltol 1e-4 | running | 69.75 to 70.11 MHz, no trend | 0.073% |
| noclk4_tt | reltol 1e-4 | held low | 70.376 to 70.388 MHz | 0.001% |
| drift_tt | reltol 1e-3 | running | 69.89 to 70.30 MHz | 0.025% |
| noclk_tt | reltol 1e-3 | held low | 70.32 to 70.58 MHz | 0.065% |

At ff_hot, clock running and reltol 1e-3, the four-cycle frequency wobbles from 82.55 to 83.45 MHz
with a period of about 0.18 us (run drift_ff). With the clock held low and a tight tolerance the
circuit has settled to 0.001% of span; with the clock running the samplers' kickback beats with
the clock (RV-8) and the 0.3 us window holds one or two periods of the beat, so the fit reads what
is left of it at the window's ends; at the default tolerance the simulator's own scatter adds as
much again. The clock also slows the ring at mid-scale by 0.4 MHz (0.57%), the kick bench's shift.

## The fifth cut put together

Figures below come from the channel's benches on the circuit that the fifth cut releases: the
saff's 0.6 um input pair with its 0.5 um dummies (section Samplers' kickback, fourth cut), the
converter's hold capacitors and 10 uA regulators (attempt 4 of section Pulse energy, fourth cut),
the over-range post of section Over-range recovery, fourth cut, and the tolerances below;
schematic with the ring core extracted from its layout, one corner a run (runs int_*).

**The converter's change is taken with the dummies.** Alone, on the second cut's saff, it moved the
tuning curve at tt to 0.311% (run pulse/a4b_tcnl_tt), at the levels where the kickback's beat
was largest, and was taken back. With the dummies the tuning curve read 0.155% at tt, 0.224% at
ss_cold and 0.088% at ff_hot, resolution 0.067, 0.051 and 0.063% (runs int_tcnl_tt,
int_tcnl_ss_cold, int_tcnl_ff_hot). Its faster regulators also end the converter's slow restart
after a clipped output, which set the over-range recovery: recover_cycles 11 at tt, 11 at ss_cold
and 7 to 8 at ff_hot (runs int_or_tt, int_or_ss_cold, int_or_ff_hot; 14 and 15 before, runs
over/or_tt1, over/or_ss1). The loop at ss_cold read 56.6 to 70.5 degrees, 6.38 to 17.5 MHz and a
pair margin of 0.107 V (run int_loop_ss_cold), against 57.4 degrees, 5.93 MHz and 0.105 V in ci6.
The pulse bench read 0.345% at tt and 2.09% at ss_cold (runs int_pulse_tt, int_pulse_ss_cold):
the pulse row stays open.

**Tolerances.** With the dummies the full-sampler decks stopped more often at the default
tolerance and the loop deck at ss_cold at 2e-4 (section Samplers' kickback, fourth cut). The
counter and steps decks now run at reltol 2e-4 and the loop deck at 1e-4; the counter bench at
ff_hot, which stopped at the default tolerance, read a margin of 2.94 steps and a top ratio of 1.103
(run int_cnt_ff_hot). The start-up deck runs at 1e-4 (section Start-up drift, fifth cut): with the
dummies and the second cut's converter it read a drift of 0.007 to 0.014% at tt, 0.0005 to 0.0013%
at ff_hot and up to 0.023% at ss_cold, against 0.025 to 0.185% in ci6 (runs st_d_tt, st_d_ff,
st_d_ss, 8 minutes a run).

**The start-up drift left at ss_cold is the beat again.** With the converter's change the dead
start at ss_cold read 0.078% (run int_st_ss_cold). The same start alone, every node saved, read
0.068% with the clock running and 0.003% with the clock held low, and from 1.2 to 1.8 us TUNE, the
converter's regulator and hold-capacitor nodes and the loop amplifier's bias moved by under 2 uV
(runs x_dead, x_deadnoclk, reltol 1e-4, `build/` copies of the start-up deck). The circuit has
settled; the dummies' residue at ss_cold (-0.13 fC a rising edge, the largest of the three corners)
still beats with the clock, and the change moved the ring by 0.35 MHz, where the 0.3 us window
meets another phase of the beat. Not fixed: startup_drift stays open at ss_cold.

**The noise bench lost its operating point at two crossed corners.** With the fifth cut's converter
the noise deck found no operating point at ss_cold_passives and ff_hot_passives ("Transient op
failed, timestep too small"; run crossed5, `doc/corners.md`, section Fifth cut), where the fourth
cut's converter gave 100 and 109 uV. The converter's 10 uA regulator tails are the part that
changed; at ss_cold the tail keeps only about 10 mV of VDS - Vdsat (section Pulse energy, fourth
cut), which may leave the operating-point search without a clean path. Cause not confirmed and not
fixed; listed in `signoff/pending` (crossed_noise_op). The locked corners converge (run ci7).

## The model and logic

**The planted converter fault gave no figure at ss_cold.** Symptom: in the CI run of the model's
first cut the fault check failed, not because the fault went uncaught (sndr fell from 55 to 38 dB
at tt) but because the model bench exited at ss_cold: "4 ring edges between 0.9210 and 1.1000 us,
fewer than four cycles". Cause: the comparison run measured each level over a fixed 180 ns; with
twelve subtraction fingers the converter's mid-scale current at ss_cold is 18 uA and a ring at
-0.2 FS runs at 26 MHz. Fix: the comparison's windows hold eight cycles of the slower ring at
1.7 MHz/uA of the fitted converter current, 180 ns at least, so the comparison starts after the
converter's sweep. Run fault_ss_cold (the patch on a copy, model bench at ss_cold): windows of
372 ns, sndr 20.76 dB, agreement 0.45 and 0.51%; new tests for the windows in
tests/model.test.tcl.

**The logic's window did not follow the corners (RV-10, RV-11).** Symptom: ovr on 86 of 261 valid
samples of the steps run at ss_cold inside +-FS (ci7), and a stopped ring read an in-window advance
at power-up (run over/or_tt1). Cause: the window of 6 to 34 steps was set at tt, where the slowest
ring advances 8 steps a sample, and the unsigned difference modulo 56 read a step back as 55.
Fix: the advance is signed (a difference within 8 of 56 reads as a ring that went back), the
window is 2 to 36 steps from the span's ends at every corner, crossing and mismatch sample
(its derivation stands beside the range flag in the logic), and a word that no running ring gives
flags its sample. The over-range post takes the window's bottom from the logic. Runs: the logic
bench (logic.failures 0 in 12677 checks) and the replays of ci8's steps and over-range runs
(Design review, section Status after the third stage).
