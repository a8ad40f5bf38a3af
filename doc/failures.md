# Design failures

Each note is one failure met while designing the channel, with its cause, its fix and the run that
showed it. Figures come from simulations at the corner named, and the later cuts' runs use the ring
core extracted from its layout. Runs ci5 to ci9 are whole CI runs on a clean clone (README.md). The
full record of each failure is in the history of this file, and the rows still open are listed in
`signoff/pending`.

## Converter and bias

**A plain NMOS output mirror had only 78 kohm of output resistance.** The kit's NMOS shows strong
drain-induced barrier lowering even at L = 12 um, so the ring supply's swing bent the copy by about
0.08% of span. A regulated cascode at each output gives 27 Mohm over 0.45 to 0.8 V.

**A wide-swing cascode on the input side pushed devices into triode (0.12 to 0.26% nonlinearity).**
The pair's drains sit at 0.29 V at most at ff_hot, which leaves no room for it. The cascode was
dropped, and the output regulator holds the mirror drain instead.

**NMOS subtraction sinks on the pair's drains added 0.066% nonlinearity.** Their output conductance
works against the logarithmic swing of that node. PMOS sources at the regulated mirror drains
replaced them (0.045% at tt).

**Converter noise was 87 uV, mostly flicker.** Loads and mirrors at L = 6 um brought it to 75 uV at
tt. What remains is thermal noise set by the headroom of the pair's drains.

**The bias mirror gave 8 to 12% too much current.** Its copies sit at 0.5 to 0.9 V against a 0.35 V
diode, and cascoded copies fixed it.

**A 1 uA OTA bias copy drawn as one 4 um finger against 10 um fingers gave 0.68 uA.** The
compensation zero moved, and the phase margin at ss_cold fell to 26 degrees. Equal finger widths
fixed it, but the loop's phase margin still depends on the OTA's bias current.

**The converter's bias line was slow after power-up.** Its PMOS gates follow VDD up the ramp, and a
10 uA reference took 1.9 us to start the converter. A 20 uA reference at L = 4 um still left 0.1% of
I0 at 1 us, and a 40 uA reference leaves 0.03% at 0.7 us (second cut).

## Loop amplifier and loop bench

**The loop bench misread the loop three ways.** A wrong sign in the current-injection formula gave
a false notch, and voltage injection alone read the phase margin 6 to 28 degrees high, since the
amplifier's output impedance is 0.2 to 0.5 times that of TUNE (run loop1_tt). The bench now injects
a voltage and a current at interleaved tones up to 62 MHz, past ff_hot's crossover above 30 MHz.

**With 40/2 um starving devices the loop missed both of its rows.** TUNE carried 1.3 pF and the 9 uA
second stage put its pole near 20 MHz. A 30 uA second stage with a 75/0.25 um output device, 3.1 pF
of Miller capacitance and 3.2 kohm of nulling resistance gave 63.0 to 87.6 degrees (runs loop2_*).
Above about 4.5 kohm the loop crossed near 50 MHz, and 19% off 3.2 kohm still leaves 58 degrees.

**A fast full-range pulse lost 13% of its ring phase (run pulse1_tt).** The undegenerated first
stage switched fully in a 5 ns rise (Y - VR reached -0.22 V against a 50 mV linear range), so MC
delivered 7.5% less charge than the converter took. Split 16 uA tails with 14 kohm between the
sources keep 98.6% (run pulse3_tt), for 8 to 12 uV more noise per loop.

**The recovery leg trips between 0.29 and 0.45 V across corners.** The spread is one NMOS threshold,
and a resistive reference would need megohms of rsil. Not fixed, since recover_cycles meets its row
at every corner without it (ci7).

## Rings and ring core layout

**The first ring ran 27 to 88 MHz, with VR at 0.49 to 0.59 V at tt.** It had too much charge per
volt, and wide devices held VR low. 12 fF of cap_cmim per node and 2/5 um inverters gave 30.7 to
104.7 MHz over 14 to 56 uA at tt.

**Narrower ring devices made the odd-order bend worse (0.25 to 0.3% of span, rings alone).** They
run in stronger inversion, so VR climbs more per microamp. The PMOS wells moved to VDD instead,
which lifts VR by 0.05 V. The rings alone still bend 0.15 to 0.22% against a 0.12% budget, and the
channel reads 0.155% at tt with the loops and 0.204% without (ci7).

**The drawn rings run about 6% slower than the schematic.** Their nodes carry 8.3 to 9.5 fF of
wiring against the 3.1 fF estimate, and at ss_cold the tuning-curve window then held too few edges
(run tcnl_ss1) until the bench's windows grew. The span rows hold at tt (29.7 and 106.1 MHz, ci7).

**The layout broke the kit's rules.** cap_cmim stops at 30 um a side, so two 22.33 um capacitors
stand for the 31.6 um one. Magic paints a via without the metal that encloses its cut, which gave
about 1000 DRC errors, so every via gets 0.05 um of metal on both layers. Moved vias, a moved tap
and a moved PMOS row cleared M3.b, pSD.j and M1.b.

## Round-trip counter and sampler kickback

**Transmission-gate flip-flops clocked from the phase-0 buffer gave C 2.6 ns after the edge at tt.**
About 24 gates loaded CLKIN into a 1.3 ns edge, against 2.37 ns allowed. Clocked-inverter slaves
with CLKIN on their NMOS clock devices fixed it.

**At ss_cold the counter settled late at the top of the span.** The NMOS threshold is close to VR
there, and the converter's span is 26% wider, which took the top ring to 107 MHz. Positions were
misread by whole rounds (margin -1.06 steps, run cnt_ss_cold). The notes below met RV-6.

**Moving the counter to VDDD behind a comparator made the whole-channel kick runs stop (attempt 1
of RV-6, taken back).** The counter settled within 2.6 steps up to 252 MHz at ss_cold, but every run
stopped on a too small time step. Without its 8 uA the rings also ran 20% faster. Runs with the
counter on VR later stopped too, so it was not the only cause (section Time-step stops).

**Driving the D slaves' PMOS clocks from phase 0 slowed C by up to 1.7 steps (attempt 2 of RV-6).**
It put 12.6 um of gate on phase 0. The D clocks stay on the restored clock, whose inverter grew to
1.5/2 um (D from 4.8 to 4.2 steps, run cell_v2_ss).

**The samplers' kickback upset the counter's held outputs once every beat.** When the clock rose
near phase 0's fall, the kick lifted a slave's held low by up to 0.18 V, and C settled up to 7.5
steps late (run cell_dbg_base). 0.6 um keepers and 0.8 um pass gates keep C within 3.3 steps (run
cell_v3_full_ss), and 1.6/4 um output stages took back the 1% that they cost the ring.

**The decoder's windows left about 1 step at ss_cold (run cnt3_ss_cold).** C is now read 6 to 12
steps after phase 0 rises and D elsewhere, and the counter settles 2.18, 2.44 and 2.78 steps inside
its windows at ss_cold, tt and ff_hot (runs cnt4_*).

## Samplers and logic

**A latch hung directly on the StrongARM outputs made 5 mV decisions follow the previous output.**
The latch's PMOS gates loaded those nodes by its state. Two inverters, in the same state every
cycle, now sit between the StrongARM and a NAND latch.

**The saff's input capacitance was over-estimated.** The size comment said 4.4 fF, but an input
takes 1.18 fF per volt in reset and 1.95 fF while it evaluates (`make saff-cin`, tt). With the
dummies it takes 1.40 and 1.48 fF, the load that benches/sampler_front.inc gives the count lines.

**Icarus accepted `$fstrobe($signed(d))` at compile time and refused it at run time.** Under
d_cosim no code file appeared. An intermediate signed wire fixed it.

**The whole-channel run read two clock edges per cycle.** The logic's input bridge had two
thresholds, so a clock between them reached Icarus as unknown and 0 to X and X to 1 were both rising
edges. The bridge now has one threshold at half the supply.

**The logic's replay refused the words of power-up and printed unknowns (run sp/overrange_tt2).**
VDDD was still ramping, and the input vector started at 0, so no reset reached the logic. The
sample registers are now held until reset is released, and the vector starts unknown.

## Simulation and CI time

**The first whole-channel run timed out at 2.6 of 5.48 us in 40 minutes.** About 1000 PSP devices
are evaluated at every Newton iteration, and a 0.1 ns longest step held the rings' start back. A
0.5 ns step moved the ring frequency by 4 parts in 10^5 (rates in `doc/simulation_cost.md`).

**The sign-off did not end within CI's two hours (commit 454d80f).** Ten ngspice runs shared eight
cores, two benches ran the whole channel where the core would do, and XSPICE bridges cost 1.8 times
the run time. The configurations now run in turn, those benches run the core without samplers, and
the posts replay the sampler words through the logic in Icarus.

**Looser tolerances did not buy time.** A reltol of 3e-3 stopped the tuning curve at 246 ns, and a
truncation tolerance of 14 instead of 7 saved only 9% (runs speed/*).

## Benches

**The counter's four-cycle pattern biased frequency readings.** A stepped-current bench scattered by
0.4%, and a least-squares line through a ring's edges read 0.33% fast over a 9, 11, 10, 10 ns
pattern. Averages now span whole multiples of four cycles, and each phase of the pattern gets its
own time offset in the fit.

**The tuning-curve windows held too few cycles at ss_cold.** The slower ring runs at 16.8 MHz at the
end levels (run bench/tcnl_ss1), and the first window opened before the ring at -FS ran. Windows of
540, 310 and 230 ns hold eight cycles of the slower ring at every corner, 4.75 us a run.

**The core's ideal loop was too slow at the low end of the span.** At 20 uS the slower ring's
half-windows differed by 0.25 MHz (run sp/icore_tt2). 40 uS gives 0.041% (run sp/icore_tt3).

**The kick bench's windows held too few cycles of the slow ring.** Ring B runs at 35.6 MHz at its
slowest level (run s2/kick_tt), where the wander needs nine crossings. Levels of 0.4 us with 0.3 us
windows fixed it.

**The start-up bench passed a ring that never settled.** Its settling time was the last moment the
frequency lay outside 1%, which at ss_cold was the end of the run. A frequency still outside its
band in the final window is now refused.

**The noise post added PSP's listed noise sources, which do not add up to the device total.** They
summed to 273 uV against an inoise_total of 108 uV. The post adds the device totals, which match
inoise_total within 3%.

## Corners

**At ff_hot the converter's loads keep only 14 mV of saturation margin.** They are diodes at L = 6
um whose threshold is 0.08 V there. Shorter loads give only 20 to 25 mV, and a narrower pair takes
the tails' margin at ss_cold to 24 mV. Not fixed, since the row asks for 0 V and is met (ci7), but
the 50 mV aim does not fit in the converter's headroom.

**The noise bench found no operating point at ss_cold.** The static rings defeat gmin and source
stepping, so every node has a 10 Gohm shunt and the bench uses Gear integration. The rings then sat
at VR = 1.04 V (run noise2_ss_cold), and 20 kohm of rsil from each ring supply to ground puts VR at
0.51 to 0.65 V.

## Time-step stops

**Runs stopped on a too small time step at power-up, at node ibias.** The benches fed an ideal 10 uA
source into the unpowered bias diode. Gear passed it but ran the channel 1.5 to 2 times slower. The
current now ramps with the supply over 20 ns through 20 Mohm and 1 pF, and the ss_cold runs reach
their ends (runs bench/steps_ss1, bench/startup_ss1).

**Whole-channel runs at tt stopped 0.3 to 0.7 ns after sampling-clock edges (ci5).** ngspice names
ibias or inp, which is not the cause (run ib2/probe). At the loop's stop the count samplers sat at
their exact balance point (run st/probe), at the tuning curve's stop all 22 saffs were in reset (run
st2/probe), and xmu, Gear or wire asymmetry each passed one stop and moved another (runs st2/*).

**reltol 1e-4 ran the tuning curve at tt past its stop, at about 2.2 times the run time.** It passed
2.7 us in 1844 s (run st3/trap_rt4_long). The default 1e-3 also scatters a ring's frequency by 0.19%
of span (next section). The later cuts set each deck's tolerance from this, and no run stopped in
ci7.

## Settling within a tuning-curve level, second cut

**At the default tolerance the tuning curve's resolution was mostly the simulator's scatter.** The
four-cycle frequency near 105 MHz scattered by 0.29 MHz (0.19% of span) at reltol 1e-3 and by
0.03 MHz at 1e-4 (runs step1, step_rt). At 1e-4 the core read 0.021% at tt against 0.126% (run
tcnl_acc_base_tt), at three times the run time.

**The loop amplifier's bias node settled in 145 to 165 ns.** nbias carries about 250 um2 of gate fed
by 1 uA and sets the amplifier's offset, so ring A drifted by 0.1% of span after 0.63 us at ss_cold
(run ss_base). A 4 uA diode leg keeps nbias flat within 0.03 mV from 0.6 us (runs tt_fix1, ss_fix1),
with noise and loop margins unchanged.

**What remains inside a level at reltol 1e-4 is a beat between the two rings.** A ring at 59.6 MHz
wobbles by about +-0.026% of span at the difference of the two frequencies (run tcnl_acc_fix1_tt).
With ideal sinks for the converter it fell to the simulator's floor (run beat_ideal), but the rings
ran at other frequencies there, so it is not conclusive. Not fixed.

## Samplers' kickback, third cut

**Charge-cancelling dummies met both kick rows but made the runs stop (attempt 1 of RV-8).** A
0.6 um pair with a 0.6/0.13 um dummy on each input read 0.068% and 0.155% (run kick_d06), but the
counter and tuning-curve runs stopped at a clock edge near 0.25 us (runs cnt_tt_d06, tcnl_tt_d06).
The stops were not understood, so the saff went back to its second cut.

## Time-step stops and bench cost, fourth cut

**The stop was not a node's fault and was not found.** A 60 ns piece of the loop bench reproduces
it, and after it every device reads NaN (runs dbg/*). Only one start-up in sixteen with ramps 1 ns
apart stopped (runs fam/default). It is a rare event of the numerics that bisection cannot find.

**The ring benches clock only the samplers' front ends, and run at reltol 2e-4.** The front ends
(benches/sampler_front.inc) take 400 of 1085 devices out (runs cost/*). At 2e-4 the tuning curve ran
through at every corner and read 0.138% at tt against 0.137% at 1e-4 in 17% less time (runs
s2/tcnl2_*). The over-range run at 1e-4 took 1960 s (run s2/over4_tt), too long for the CI.

**A kickback dip counted a ring edge twice.** Ring B's phase crossed zero at a clock edge, dipped to
-3.7 mV and crossed again, so one level read 40.28 and 53.29 MHz in its halves (run s2/tcnl_tt).
Crossings now count with 0.1 V of hysteresis (tests/measure.test.tcl). The halves still differed
by the kickback's beat, up to 0.36% of span at tt, which went to the dummies.

**The start-up drift read larger at reltol 1e-4.** At tt it read 0.073% and 0.279% against 0.025%
and 0.085% at 1e-3 (runs s2/startup4_tt, s2/startup_tt), which was then taken for the circuit still
settling (section Start-up drift, fifth cut).

## Pulse energy, third cut

Runs pulse/core_* and pulse/b2_* are the converter, loops and core alone on benches/pulse_core.sp.
A ring's loss is its summed excess cycles less what its DC transfer gives for the same input.

**The pulse bench read ring A's first level while ring A was starting.** Ring A first ran 0.588 us
after the supply at tt, inside the first window, so the smallest pulse read worst (0.751%, run
pulse/core_base_tt). The rings now start at mid-scale and each level settles for 120 ns (0.673%,
run pulse/b2_base_tt).

**The pulse bench could not measure ss_cold.** The slow ring runs at 11 to 15 MHz there, and a
0.2 us window held two cycles (run pulse3_ss_cold). The last level now lasts 0.57 us, and the deck's
reltol of 2e-4 later removed a stop at power-up (ci6).

**The converter's rising output lost charge.** In a full-range pulse Y fell 0.2 V below VR, the
output cascode's gate followed faster than the 1 uA regulator could hold it, and output A delivered
2.9% less charge than its DC transfer, while the loop's integral of Y - VR stayed within 0.1% (run
pulse/b2_base_tt).

**Faster regulators and wider loop tails were not taken.** With the input filter below, 8 uA
regulators read 0.305% at tt but cut loop A's margin at ss_cold from 57.4 to 52.0 degrees (runs
pulse/fix1_*, pulse/fix2_loop_ss_cold). 24 uA loop tails read 0.223% on the core but raise the
amplifier's offset, and 32 uA overshot by 0.3 V (runs pulse/b2_r8t24_tt, pulse/b2_r8t32_tt).

**An input filter halved Y's excursion but was not taken.** 4 kohm in series with each input and
2 pF across them read 0.198% on the core (run pulse/b2_f2_tt) but 0.354% on the channel's bench
(run pulse/fix2_pulse_tt), for 11.5 uV more noise. It slows the edge instead of keeping the loops
linear.

**The pulse bench resolves only about 0.1 to 0.2% of the largest pulse.** The halves of a level's
window differ by up to 0.3 MHz with the samplers clocked (run pulse/fix1_pulse_tt). Not fixed, and
it limits what the open pulse row can show.

## Pulse energy, fourth cut

**The slow regulator damps the loop, which is why 8 uA cost phase margin.** With 1 uA the converter
loads Y with 6 to 10.5 uS from 8 to 16 MHz at ss_cold, and with 8 uA only -0.4 to 2.3 uS, so Y's
impedance rises by 8 to 11% (runs pw/ac_*). A degenerated regulator lost more charge the closer it
came to that loading, and was not taken.

**Hold capacitors and 10 uA regulators kept the charge but moved the tuning curve (attempt 4).** A
1 pF cap_cmim from each cascode gate to the diode node kept output A at 99.6, 99.5 and 98.4% at tt,
ss_cold and ff_hot, with Y's phase within 0.8 degree. The pulse bench read 0.303% at tt (run
pulse/a4b_pulse_tt), but the tuning curve read 0.311% against 0.138%, so it waited for the dummies.

**The tuning curve at tt moves that far when the rings move a fraction of a MHz.** With the bench's
bias current 0.5% low the circuit before attempt 4 read 0.304% with the same shape (run
pulse/base_ib995_tcnl_tt), at the levels where the bench could not resolve the kickback's beat.

**A 25.8 um hold capacitor made the start-up run stop at 65.7 ns (run pulse/a4_startup_tt).** The
same deck ran through from 25.5 to 26.2 um (runs pulse/dead_*), so this is the rare stop of the
numerics. The capacitor is drawn 26 um square.

**The 10 uA regulator's tail keeps only 10 mV of VDS - Vdsat at ss_cold.** A 12 or 16 um pair gave
it 40 to 61 mV but took the feedback device as low as 19 mV and lagged Y more, so the 8 um pair
stays.

**What remains of the pulse loss is the ring stalling at the start of the rise.** Y falls 0.255 V
below VR at tt and 0.273 V at ss_cold, RY carries more than ring A draws at -FS, and the ring stops
for 38 and 55 ns (runs pulse/a4_probe_*). Not fixed, since MC's current must move as fast as the
converter's, which is the loop amplifier's task. The row is open at 0.345% at tt (ci7).

## Samplers' kickback, fourth cut

**Dummies of 0.5 um cancel the kickback at every corner (attempt 2 of RV-8).** With a 0.6 um pair
the charge per rising edge into VR is +0.03, -0.13 and +0.09 fC at tt, ss_cold and ff_hot, against
+1.29, +0.96 and +1.65 fC before (runs saff_edge/*). Clock to Q at 10 uV grew from 3.06 to 3.64 ns
at ss_cold, and the kick bench read 0.094% and 0.142%, so both kick rows are met (run kick/kick_tt).

**The tuning curve's resolution is still above 0.05%.** It read 0.067, 0.051 and 0.063% at tt,
ss_cold and ff_hot in ci7. At 1e-4 the second half of every inner level lies above the first by
0.018 to 0.059% of span, a slow tail after each step up (run kick/tcnl_rt1_tt). Not fixed; a plan
with steps down as well would tell.

**With the dummies the full-sampler decks stopped more often.** At the default tolerance the counter
and steps runs at tt stopped at 345.68 ns while the saffs regenerated, and five start-ups of eight
stopped against two with the old saff (runs kick/fam/*). The loop deck at ss_cold stopped even at
2e-4, at 252 ns (run kick/loop_ss_cold). Those decks now set 2e-4 and the loop deck 1e-4.

## Over-range recovery, fourth cut

**reltol 2e-4 lets the over-range run through at every corner.** It read recover_cycles 14 at tt in
667 s, as at 1e-4 in 1960 s (run over/or_tt1), 15 at ss_cold and 8 and 9 at ff_hot (runs
over/or_ss1, over/or_ff2).

**The converter's output regulator wound up while the output was clipped, and that set the
recovery.** At +2 FS it drove the cascode's gate to 0 V, and its 1 uA tail then lifted the gate at
2.4 V/us, so the output stayed under 1 uA for 100 ns (run over/fasti_tt1). 4 uA tails read 10 and 9
cycles at tt (runs over/conv4_*), and the fifth cut's 10 uA regulators took this in.

**At ff_hot the converter never clips, so the starved ring runs.** The loop holds ring B at about
11 MHz with ovr on every sample (run over/or_ff2), and the code is back in 8 and 9 cycles. The
recovery leg trips once near 0.65 us while the converter's output still rises after power-up.

**The over-range post took a starved ring for a running one.** A stopped ring's phase rests within
20 mV of zero and each clock edge kicks it by 10 to 16 mV (run over/or_tt1). Crossings now count
with 30 mV of hysteresis, and each phase is judged from the running ring's first cycle in range
(tests/posts.test.tcl). TUNE only creeps toward its limit, so the phases last 1.1 and 0.75 us.

**A floor leg in the loop amplifier did not speed the recovery (not taken).** It kept the starved
ring running at about 6 MHz, but ring B ran in range from 224 ns against 209 ns (runs over/fast_*),
since a running ring holds VR up and the recovery leg no longer trips.

## Start-up drift, fifth cut

**The start-up drift is the kickback's beat and the simulator's scatter, not a slow tail.** From 1.2
to 1.8 us every slow node is still (run drift_tt). With the clock held low the drift reads 0.001% at
reltol 1e-4 (run noclk4_tt), against 0.073% with it running (run drift4_tt) and 0.065% held low at
1e-3 (run noclk_tt). The start-up deck now sets 1e-4.

**The first cut's start-up check refused its own tt run.** Both rings still wandered by about 0.2%
after 1 us at mid-scale (run ci1). The check was widened, and the 4 uA bias leg of the second cut
later removed a common drift of that kind.

## The fifth cut put together

The fifth cut releases the 0.5 um dummies, the hold capacitors with 10 uA regulators, the new
over-range post and these tolerances (runs int_*).

**The converter's change is taken with the dummies.** The tuning curve read 0.155, 0.224 and 0.088%
(runs int_tcnl_*), and recover_cycles fell to 11 at tt and ss_cold and 7 to 8 at ff_hot (runs
int_or_*). The pulse bench read 0.345% at tt and 2.09% at ss_cold, so that row stays open.

**The tolerances follow the stops.** The kick, loop and start-up decks run at reltol 1e-4, and the
tuning-curve, steps, counter, over-range and pulse decks at 2e-4. No run stopped in ci7.

**The start-up drift left at ss_cold is the beat again.** The dead start read 0.078%, and 0.003%
with the clock held low (runs int_st_ss_cold, x_deadnoclk). The converter's change moved the ring by
0.35 MHz, and the 0.3 us window met another phase of the beat. Not fixed, and startup_drift stays
open at ss_cold.

**The noise bench lost its operating point at two crossed corners (run crossed5,
`doc/corners.md`).** With the fifth cut's converter it found none at ss_cold_passives and
ff_hot_passives. The regulator's 10 mV tail margin is the suspect, but the cause is not confirmed.
Not fixed, listed as crossed_noise_op, and the locked corners converge (ci7).

## The model and logic

**The planted converter fault gave no figure at ss_cold.** The fault was caught (sndr fell from 55
to 38 dB at tt), but the comparison measured each level over a fixed 180 ns, only four edges of a
26 MHz ring. The windows now hold eight cycles of the slower ring, 180 ns at least (run
fault_ss_cold; tests/model.test.tcl).

**The logic's window did not follow the corners (RV-10, RV-11).** The steps run at ss_cold raised
ovr on 86 of 261 samples inside +-FS (ci7), since the window of 6 to 34 steps was set at tt and the
unsigned advance read a step back as 55. The advance is now signed, the window is 2 to 36 steps, and
a word that no running ring gives flags its sample (logic bench, 12677 checks; ci9).

## Bench repairs, sixth cut

**The recovery detector sat 36 mV under the lowest in-range VR at ss_cold.** In a full-range pulse
VR of ring A fell to 0.486 V against a trip at 0.450 V (run pz1_ss_cold). The detector NMOS went
from 0.25/2 to 0.8/2 um, which trips at 0.30, 0.36 and 0.21 V at tt, ss_cold and ff_hot and leaves
0.122 V at ss_cold (run pz3_ss_cold). Recovery after +-2 FS then takes 12 samples at tt and
ss_cold, at the row's limit (runs ov5_tt, pzo_ss_cold).

**The logic's steps blurred the pulse energy.** Summed d over a plain window is off by up to 2
steps, about 1% of the largest pulse, and three-sample flats read 0.3 to 0.5% on a lossless
synthetic pulse. The post now takes each energy between the means of five flat samples on either
side, as a flat-top filter does (tests/pulse.test.tcl).

**The ring still stalls in a fast pulse at ss_cold.** Ring A gives an advance of 1 and 0 steps 35
and 45 ns into the two larger pulses, so the logic flags them (pulse_ovr 2) and ring A keeps
92.6% of the full-range pulse (run pz3_ss_cold). This is the loop's stall of section Pulse
energy, fourth cut, now seen through the logic. Not fixed.

**A pulse run at ss_cold stopped at 188 ns on a too small time step at ibias (run pz2_ss_cold).**
The plan started at 0.6 of the range. It now holds mid-scale until 0.3 us, and the run goes
through (run pz3_ss_cold).

**The loop bench's tones could not all clear the slow ring's lines on a 2 MHz grid.** At ss_cold
the lines at a quarter of a 15 MHz ring lie 3.76 MHz apart. The bench now uses 1 us windows (1 MHz
bins) and tones on odd bins, each at least 0.3 MHz from every quarter line at both ends of the
span at every corner, at 24 to 28 CPU-minutes a corner for the two polarities. Loop gain is taken at
the voltage tones only, because the points at the current tones read up to 3 degrees wrong on a
known loop (tests/loop.test.tcl).

**Loop B at +FS at ss_cold moves 1.77 degrees between full and half tone amplitude.** Its 7 MHz
tone lies half a bin from the slow ring's 7.5 MHz line, where this loop crosses (runs
loop_half/full, loop_half/half). Not fixed; listed as loop_half_agreement.

**The first supply-rejection post read the counter's pattern as ripple.** Per-sample advances
alias the four-cycle pattern near the ripple (ring B at 50.39 MHz lands at 0.39 MHz), and the
first post read -62.1 dBFS over a -40.6 dBFS residual (run psrr_tt_1m). Four-cycle frequencies
with their sin(x)/x correction read -63.3 dBFS over a -74.8 dBFS scatter.

**The kick bench's fixed levels put ring A at 100 MHz at tt only.** The span moves with rsil, so
100 MHz lies at 0.54 FS at ff_hot and 0.94 FS at ss_cold. A probe run now reads ring A at half and
full scale and sets the levels for 98, 100 and 102 MHz (runs kick2_ss, kick4_ff_hot). At ss_cold
ring B then runs at 15.3 MHz at the top level, so each window is 0.62 us long, and the first level
settles 0.2 us after its step: after 0.1 us ring B's first group still read 1.5% slow and gave a
false wander of 0.73% (run kick2_ss). The mid-scale window opens 0.88 us after the supply, because
from 0.58 us it still held the start-up's tail (0.3 to 0.4% of wander with the clock held, runs
kick4_ss_cold, kick4_ff_hot).

**The noise bench found no operating point at ss_cold_passives.** Nodesets that start the loops
near a running ring's operating point (0.5 V on VR and Y, 0.49 V on TUNE) let it converge (99.5 uV,
run crossed_noise6) and leave tt, ss_cold and ff_hot unchanged. At ff_hot_passives the iteration
runs to NaN from its first steps at ibias and the input resistors, also with ff's own nodesets,
more gmin and source steps and a 1 Gohm shunt (runs crossed_noise3 to crossed_noise5). Not fixed;
listed as crossed_noise_op; where it stands now is in section Noise measurement.

## Noise measurement

**The noise figure left out the extracted core's starving and copy devices.** The post counted
core devices named `xm[sc]*` (the schematic's XMSA, XMCA); the extracted core names its 32
fingers x0, x2 and so on, so 52.8 uV at tt went to the ring's uncounted share and the row read
99.0, 80.9 and 130 uV at tt, ss_cold and ff_hot. The post's test had schematic names only, and the
post never required a starving device. Fix: the post finds the core's PMOS with the gate on TUNEA
or TUNEB in the netlist of the run, prints their share, and fails when it finds none or the log
lacks one (tests/noise.test.tcl). Now 112.2, 91.4 and 148.4 uV (run noise7, and the same in
ci12); the model's SNDR reads 55.05, 51.17 and 56.97 dB (run model7) against 55.2, 51.1 and
57.7 dB in ci10. The crossed runs now find ff_hot_passives' operating point (120.9 uV) but no
longer ss_cold_passives' (run crossed_noise7); the cause is not traced.

## Run time

**The whole signoff run took 106 minutes, over the 90 allowed.** In ci12 (clean clone, nothing
else running) each transistor bench ran 8 to 50% longer than in ci10 (85 minutes) on the same
circuit; the cause was not found. No fix yet: listed as signoff_run_minutes, with the
cuts that would save most in Simulation cost, section Run time after the bench repairs.
