Design review
=============

The plan was reviewed before any design work, apart from its making, by working concrete cases
through it by hand: headroom, range, stability and start-up at the worst corner, the logic's
sequences, and the CPU time of the longest run. A second reading of the plan found four more
cases. Each finding below gives its failing case, its severity, the fix or the reason for none,
and the test or run that covers it. A test named for a later stage does not exist yet; its part
stands in ``signoff/pending``.

Severity: *blocks* means the design cannot meet its specification without the fix; *costs* means a
row loses its margin or fails at one corner.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - With a copy ratio k = 3.5 and RY = 2 kohm, an OTA input noise v becomes a ring current
       error (k+1) v / RY; a 10.9 nV/rtHz OTA alone gives about 250 uV at the input against
       200 uV.
     - blocks
     - Copy device equal to the starving device (k = 1), RY of 16 kohm inside ``loop_ota``, OTA
       first stage at a few microamps.
     - ``noise`` bench at every corner, listing its largest contributors.
   * - DR-2
     - Loop gain follows the ring current, so at ss_cold and +FS ring B's loop crosses over at
       3 to 5 MHz and ring A's phase margin drops to 53 to 59 degrees; a mid-scale bench sees
       neither.
     - costs
     - The loop bench injects in both loops at +FS and at -FS and judges every end.
     - ``loop`` bench at every corner.
   * - DR-3
     - With RY inside the core and TUNE tied to Y, the open-loop reference tied VR to the copy
       diode and its gain fell to 0.04 to 0.08.
     - costs
     - RY moved into ``loop_ota``; the reference has no ``loop_ota`` and ties TUNE to Y.
     - ``tcnl_open`` prints its gain beside its nonlinearity.
   * - DR-4
     - At ss_cold and +FS, VR = 0.85 V leaves the OTA's NMOS pair out of saturation and the
       residual error reaches 6 to 20% of span at the top.
     - costs
     - Ring sized so that VR stays within 0.50 to 0.75 V; long-channel PMOS mirror load; pair
       length set for a threshold near 0.3 V.
     - ``loop`` bench prints VR at both ends; ``tcnl`` at ss_cold.
   * - DR-5
     - A fixed window on A + B raised over-range in range and the held code moved a 16-cycle
       mean by up to 2/16 LSB.
     - costs
     - Over-range comes from each ring's own advance; d is never held; s is a monitor only.
     - Logic test with centre frequencies shifted by +-15%; ``steps`` at every corner.
   * - DR-6
     - At +2 FS ring A advances 35 steps and ring B 3.5 per sample; modulo 28 both wrap and d
       reads -24.5 LSB for a true +31.5 with no flag.
     - blocks
     - A 2-bit round-trip count per ring makes the position known modulo 56; over-range from
       each ring's advance.
     - Logic test up to 55 steps per sample; over-range run (second stage).
   * - DR-7
     - After +2 FS at ss_cold ring B's current reaches zero, TUNE goes to VDD, VR falls to 0 V
       and the OTA's NMOS pair is off: the loop stays dead. A 0 V power-up can land there too.
     - blocks
     - A recovery leg in ``loop_ota`` pulls TUNE low while VR is below 0.3 V.
     - ``startup`` bench from all nodes at 0 V and from TUNE at VDD; over-range run (second
       stage).
   * - DR-8
     - An input common mode of 0.35 V leaves the converter's tail in triode at ss_cold and +FS.
     - costs
     - Input common mode 0.20 V; each input device in its own n-well tied to its source.
     - ``conv`` bench prints the tail and load margins at +-1.1 FS at every corner.
   * - DR-9
     - A weak-inversion pair at modulation 0.5 to 0.63 gives 0.26 to 0.31% nonlinearity alone
       at ss_cold.
     - costs
     - Pair modulation at most 0.33, with a fixed current subtracted at each output so that the
       rings still swing +-60%.
     - ``conv`` bench, stretch row ``conv_nl`` at 0.10%; ``tcnl``.
   * - DR-10
     - The endpoint line carries quantization too, so the step error reaches 0.25 LSB, 0.74% of
       a 33.6 LSB span, before any analog error.
     - costs
     - Analog error budget of 0.2% on the steps run; span as wide as the rows allow.
     - ``steps`` prints ``quant_bound_pct`` beside ``error_pct_fs``.
   * - DR-11
     - At the plan's own simulation rate the CPU budgets did not add up, and CI would take 56 to
       72 minutes.
     - costs
     - Rate measured on the first whole-channel deck; budgets checked against it; mismatch at
       the typical corner only.
     - Run times per bench recorded in ``doc/simulation_cost.md``.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - A 7-stage ring always has one adjacent pair at equal levels, so comparing adjacent phases
       leaves one latch deciding on its offset, and a stale phase-0 bit can misread the round
       count by 13 steps.
     - blocks
     - Each latch compares a ring buffer with its own complement (both polarities leave
       ``ring_core``); the decoder reads C only between 6 and 12 steps after phase 0 rises and D
       elsewhere, at least 2 steps from the edges at which each changes (``rtl/phase_decode.sv``).
     - Logic test samples nodes mid-transition as random bits; ``steps``.
   * - R2-2
     - The rings' charge per cycle rises with frequency, which leaves an odd-order error of about
       0.2% of span at tt and more at ss_cold, beyond its share of the 0.3% row.
     - costs
     - Balance the converter's compressive cubic against the rings' expansive one, corner by
       corner.
     - ``tcnl`` at every corner and in mismatch.
   * - R2-3
     - The samplers and the logic share the rising clock edge; with a routed clock tree, a fast
       sampler output can be captured new while a slow one is captured old.
     - blocks
     - The logic registers the samples on the falling edge, when the latches are stable; the
       flow's inputs are to be constrained with the samplers' simulated clock-to-Q range.
     - Logic test; flow (third stage).
   * - R2-4
     - At ff_hot the span narrows to about 28 LSB and the quantization bound alone is 0.9% of full
       scale, so the steps row depends on the rings' starting phases.
     - costs
     - A typical span of at least 38 LSB; the steps bench prints the bound beside the error.
     - ``steps`` at every corner.

Status after the first whole run
--------------------------------

Run ``ci1`` (schematic, every corner, ten mismatch samples) shows the following for the findings
above. Each open row stands in ``signoff/pending`` with its figures.

* DR-1: the noise bench lists its contributors. Converter and loops give 176 uV at tt, 220 uV at
  ff_hot and 234 uV at ss_cold. The copy and starving devices lead at tt and ff_hot, the loop
  amplifiers at ss_cold. The row is open.
* DR-2: phase margin 93 to 108 degrees at tt and 56 to 83 degrees at ss_cold, unity gain at 6.1 MHz or
  more. At ff_hot the crossover lies above the highest tone (30 MHz), so the bench needs higher
  tones there. Both loop rows are open.
* DR-3: the reference's gain is 0.99 to 1.05, and its nonlinearity 0.31% at tt and 0.37% at
  ff_hot, against 0.39% and 0.17% with the loops.
* DR-4: VR stays within 0.54 to 0.63 V at tt and 0.58 to 0.70 V at ss_cold; at ff_hot it falls to
  0.47 V at the lowest ring current, below the 0.50 V the plan allows, where the samplers still
  resolve.
* DR-5, DR-6: the logic test passes 8020 checks, including advances up to 55 and centre
  frequencies shifted by 15%.
* DR-7: start-up settles in 0.75 to 0.95 us at tt and ff_hot from both start states. At ss_cold the
  run from TUNE at VDD stops on a too small time step at the bias input, so the row is open.
* DR-8, DR-9: the converter's tail margin is 0.059 V at ss_cold and its load margin 0.014 V at
  ff_hot; its own nonlinearity is 0.038 to 0.045%.
* DR-10: the steps error is 0.20% at tt (quantization bound 0.57%) and 0.14% at ff_hot (bound
  0.68%).
* DR-11: the whole channel runs at 8.6 CPU-minutes per simulated microsecond, and CI takes about 70
  minutes (``doc/simulation_cost.md``).
* R2-1: fixed in the cells and the logic. The round-count windows were moved again after the
  counter's settling at ss_cold was measured (C read 6 to 12 steps after the rise, see RV-6).
* R2-2: the rings alone bend 0.15 to 0.22% (A - B), and the loop channel reads 0.39% at tt, so the
  tuning-curve row is open.
* R2-3: fixed in the logic; the flow's input constraint waits for the flow.
* R2-4: the span is 43.9 LSB at tt and 37.0 LSB at ff_hot, and the project row ``steps_span`` holds
  it at 38 LSB or more at tt.

Review of the first cut
-----------------------

The landed first cut was reviewed by reading every cell and bench and by rerunning its benches at
the corners named below. Each finding gives the failing case measured on that channel, its
severity, the fix, and the bench or row that covers it. Rows named here that the specification
does not have are the project's own rows in ``signoff/channel.toml``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV-1
     - At tt the loop channel read 0.39% against 0.31% open. Level 0 was measured while ring A
       was still settling, the later levels had 70 ns to settle, and 100 ns pieces of one ring
       scattered by 0.4 MHz.
     - blocks
     - Every level, the first too, is reached by a step and settles at least 4.5 loop time
       constants; frequency from a least-squares fit over all edges in windows of whole
       four-cycle patterns; the nonlinearity from each half of the window.
     - ``tcnl`` and ``tcnl_open`` print both halves; project row ``tcnl_resolution`` at most
       0.05% at tt, ss_cold and ff_hot.
   * - RV-2
     - At tt and mid-scale both rings still moved by 0.2% between 1.0 and 1.3 us. A converter
       bias node held about 20 pF of PMOS gate on one 20 uA diode.
     - costs
     - The slow node found from its time constant and shortened (``loop_ota``, ``vi_conv``,
       ``bias``).
     - ``startup`` prints the drift over its last 0.3 us (project row ``startup_drift`` at most
       0.05% of span); ``steps`` prints each level's first and last 8 cycles.
   * - RV-3
     - Noise 234 uV at ss_cold and 220 uV at ff_hot; at tt the starving and copy devices gave
       139 uV of 176 uV.
     - blocks
     - Starving and copy devices at 40/2 um (four times the gate area), the loop amplifier's
       input pair larger.
     - ``noise`` at every corner, with its contributors.
   * - RV-4
     - At ff_hot and +FS the loop gain was still 1.69 at the highest tone (30 MHz), and the block
       bench gave 46.8 degrees; the larger starving devices add 1 pF on TUNE.
     - blocks
     - Loop amplifier resized around the new TUNE capacitance; tones up to twice the highest
       crossover, clear of 50 and 100 MHz, with voltage and current injection.
     - ``loop`` at every corner, both loops, both ends.
   * - RV-5
     - The ss_cold runs of ``steps``, ``startup`` and one mismatch sample stopped at power-up at
       node ibias, fed by an ideal 10 uA source.
     - blocks
     - The bench current ramps with the supply in every transient bench.
     - ``steps``, ``startup`` and ``tcnl_mismatch`` run to their end at ss_cold.
   * - RV-6
     - At ss_cold the counter on VR (about 0.6 V, near the NMOS threshold) settled 2.6 to 3.1 ns
       after the edge, 4.6 steps at 107 MHz, 0.4 step short of the read window's margin.
     - blocks
     - The counter stays on VR: wider NMOS keepers on the count outputs and wider pass gates into
       the count masters, and the decoder's windows one step later (C read 6 to 12 steps after
       the rise). An attempt that moved the counter to VDDD was taken back (section Review of the
       round-trip counter on VDDD).
     - ``counter`` at -FS, +FS and 1.3 FS (project row ``counter_margin_steps`` at least 1 step,
       every corner).
   * - RV-7
     - The steps runs started after the sixteen tuning-curve runs and CI took 68 minutes.
     - costs
     - The locked rows list the steps first, and the lock was copied again.
     - The whole CI time in ``doc/simulation_cost.md``.
   * - RV-8
     - At tt the sampling clock moved VR by 5 mV at each edge, shifted a ring at 92.6 MHz by
       0.75% and made its four-cycle frequency wander by 0.4%; the counter on VR alternated the
       period by 300 ps.
     - costs
     - The counter leaves VR (RV-6); what the samplers' kickback leaves is measured.
     - ``kick`` at tt, clock on and off, at mid-scale and with ring A within 1 MHz of 100 MHz
       (project rows ``kick_shift_pct`` at most 0.35% and ``kick_wander_pct`` at most 0.18%,
       a tenth of a step per sample).
   * - RV-9
     - A rise under 10 ns from -FS toward +FS lost 1% of the summed codes for a fifth of the
       range and 5 to 6% for the full range; the loop amplifier slewed at 1.7 V/us.
     - costs
     - The loop amplifier kept linear for a full-range step in under 10 ns.
     - ``pulse`` at every corner (project row ``pulse_energy_nl_pct`` at most 0.3%).
   * - RV-10
     - The steps run at ss_cold (ci7): ring A at -FS and ring B at +FS advance 3 to 5 steps a
       sample, under the logic's window of 6 to 34, so 86 of 261 valid samples inside +-FS carry
       ovr. The window's top was never checked against a crossed corner's fastest ring.
     - costs
     - The window is 2 to 36 steps, from the span's ends at every corner, crossed corner and
       mismatch sample with two steps of margin (the derivation stands beside the range flag in
       ``rtl/vco_logic.sv``); the over-range post takes its bottom from the logic.
     - ``steps`` prints the flags inside +-FS after start-up (project row
       ``steps_ovr_in_range`` = 0, every corner); ``overrange`` still requires ovr at +-2 FS at
       every corner; the ``logic`` bench sweeps ring frequencies from a stopped ring to 1.2 times
       the fastest top of span.
   * - RV-11
     - A stopped ring rests with one node near its threshold; that node read changed and then
       unchanged gives an advance of -1, which the difference modulo 56 made 55. One in-window
       false advance with no ovr was seen at power-up (run over/or_tt1).
     - costs
     - The advance is signed: a difference within 8 steps of 56 is a ring that went back. A ring
       below 2 steps a sample is flagged, and so is a sample whose word, or the word before it,
       is no state that a running ring gives.
     - ``logic`` bench: a node jittering across its threshold in a stopped ring at each of the 56
       positions and in rings at 0.05 to 0.5 steps a sample (read -1, 0 or 1, each flagged), and
       random words; the planted fault ``backward_wrap`` (the wrap dropped) fails it.
   * - RV-12
     - The pulse bench counted phase-0 edges with the samplers as front ends only, so the energy
       that the product outputs, the logic's d summed over a pulse, was never formed on
       transistors.
     - costs
     - The pulse bench runs the whole channel with its samplers, replays the words through the
       logic and takes ``pulse_energy_nl_pct`` from the summed d.
     - ``pulse`` at every corner prints each pulse's summed d beside 14 times the rings' edge
       difference (project row ``pulse_sum_mismatch`` at most 2 steps) and the ovr flags inside
       the pulses (project row ``pulse_ovr`` = 0).
   * - RV-13
     - The recovery detector tripped at 0.45 V at ss_cold, 37 mV under the lowest VR that an
       in-range pulse gives (0.487 V).
     - costs
     - The detector NMOS is 0.8/2 um instead of 0.25/2 um: it trips at 0.30, 0.36 and 0.21 V at
       tt, ss_cold and ff_hot.
     - ``pulse`` sweeps the detector at the corner and prints the least margin to VR over the run
       (project row ``pulse_detector_margin`` at least 0.1 V); ``overrange`` still recovers
       within 12 samples.
   * - RV-14
     - The reference without loops ran at the default tolerance with the samplers as capacitors,
       while the closed bench ran at 2e-4 with clocked front ends; the claimed difference was
       below either bench's resolution.
     - costs
     - ``tcnl_open`` is the closed bench with only the loops taken out (TUNE tied to Y), at the
       same tolerance and with the same clocked front ends, and prints its resolution.
     - ``tcnl_open`` at every corner; the datasheet gives both figures with both resolutions.
   * - RV-15
     - The loop bench's tones lay on one 2 MHz grid, so second-order products landed on tones
       and the counter's lines at a quarter of the slow ring's frequency lay near four of them;
       inverting every tone moved the least phase margin by 3.5 degrees at ss_cold.
     - costs
     - Each end is the mean of the run with the tones as they are and the run with every tone
       inverted, on odd 1 MHz bins clear of every quarter line; the half-difference is printed.
     - ``loop`` at every corner; ``make loop-half`` repeats the means at half amplitude at
       ss_cold, ff_hot and ff_cold_low.
   * - RV-16
     - The kick rows ran at tt only, and the count lines were plain capacitors in the benches
       that clock the samplers' front ends.
     - costs
     - Every count line drives a saff front end, and the kick bench sets its levels at each
       corner from a probe run so that ring A sits at 98, 100 and 102 MHz.
     - ``kick`` at tt, ss_cold and ff_hot, both rows at every corner.
   * - RV-17
     - The review's R2-1 and RV-6 rows, the design failures and the pending list no longer said
       what the circuit does.
     - costs
     - The rows corrected, the design failures made short notes, the pending list rewritten from
       the last whole run.
     - Read at the next review.
   * - RV-18
     - A 10 mV ripple on VDD reached the rings' difference at about -60 to -65 dBFS away from
       mid-scale, 1.5 to 4 dB worse with the loops than with plain starving mirrors; the path was
       not known.
     - costs
     - The ripple is moved onto one block's supply at a time to find the path; a redesign that
       it calls for comes later.
     - ``make psrr`` at tt, ss_cold and ff_hot with and without the loops (datasheet).
   * - RV-19
     - Inside +-FS, 5 ns full-range steps raise ovr on 3 samples at ss_cold, 2 at ff_cold_low
       (schematic, core extracted, outside the benches); the documents did not say so.
     - costs
     - README and datasheet say so.
     - Read at the next review.

Review of the round-trip counter on VDDD
----------------------------------------

The repair of RV-6 moved the counter to VDDD behind a PMOS-input comparator, a new supply for a
block, so it was reviewed against the specification by a reviewer who had no part in it, by hand
and with one counter run at ss_cold. The change was later taken back (see Design failures, section
Round-trip counter and sampler kickback), and the findings stand for the next attempt.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RC-1
     - At ss_cold the counter run stopped at 959 ns on a too small time step at node ibias,
       before its first window closed, so the counter row had no figure there. Up to that point
       C settled 0.69 to 0.95 ns after the rise from 18 to 252 MHz, about 2 steps inside the
       read window.
     - costs
     - Not fixed: the same stops met every whole-channel run with this counter, and it was taken
       back.
     - ``counter`` at every corner.
   * - RC-2
     - The counter bench's +FS level was read while ring A still recovered from a full-range
       step (it overshot to 171 MHz), settling was counted in the window's mean step, and the
       1.3 FS level reached only 1.095 times the top of the span.
     - costs
     - Settling counted in steps of each cycle; levels of 0.4 us measured over their last
       0.2 us; the last level at 1.4 FS; project row ``counter_top_ratio`` at least 1.1.
     - ``counter`` at every corner.
   * - RC-3
     - With the counter off VR the clock still moved the ring period by 61 to 96 ps in step with
       the clock phase: four-cycle wander 0.35% at 115 MHz at tt, against 0.18%.
     - costs
     - Open: the samplers' kickback must be kept off VR (an isolating input stage, or sampling
       restored copies of the phases).
     - ``kick`` at tt.

Status after the second cut
---------------------------

Figures are from the development runs named in ``signoff/pending`` and from run ``ci4`` (the
whole ``signoff run`` on a clean clone, ring core extracted), as the README's table says. Each open
row stands in ``signoff/pending``.

* RV-1: the tuning-curve bench reaches level 0 by a step, settles 120 ns a level and fits every
  edge with the four-cycle pattern removed. Its own resolution, 0.28 to 1.1%, is set by the
  samplers' kickback (RV-8), not by the bench, so ``tcnl_resolution`` is open.
* RV-2: the slow mode was the converter's bias line (15 pF of gate on 20 uA, 105 ns); a 40 uA
  reference settles it to 0.03% at 0.7 us. ``startup_drift`` is still open, because the kickback
  beat moves the frequency by more than 0.05%.
* RV-3: noise 82 to 133 uV over the corners (ci4) with the 40/2 um starving and copy devices.
* RV-4: phase margin 56.6 to 81 degrees and unity gain 6.6 MHz or more at every corner, both loops,
  both ends, with voltage and current injection to 62 MHz.
* RV-5: the bench current ramps with the supplies; the ss_cold runs reach their end.
* RV-6: the counter stays on VR. Wider NMOS keepers on the count outputs and wider pass gates into
  the count masters removed the late crossings at the beat with the sampling clock, narrower count
  output stages kept the counter's current from VR within about 1% of what it was, and the
  windows moved one step later (C read 6 to 12 steps after the rise). The counter settles 2.18,
  2.44 and 2.78 steps inside its windows at ss_cold, tt and ff_hot, and changes again 3.2 steps or
  more after they close (runs cnt4_ss_cold, cnt4_tt, cnt4_ff_hot). The steps run at ss_cold has
  not been repeated, so the item stays open until it is. The attempt on VDDD is recorded above
  and in the design failures.
* RV-7: the steps rows run first.
* RV-8: open. Shift 0.61 to 0.66% and four-cycle wander 0.24 to 0.32% at tt.
* RV-9: open. The loop amplifier's first stage is degenerated, which cut the loss of a full-range
  pulse from 12.7% to 1.4% (0.70% nonlinearity at tt against 0.3%).

Status after the third cut
--------------------------

Figures are from run ``ci5`` (the whole CI on a clean clone at commit 05736bd, ring core
extracted) and from the single-bench runs named in ``signoff/pending``.

* RV-1: the tuning curve is measured at every corner now: the windows at ss_cold last 620 ns at
  the end levels and 370 ns next to them, which hold eight cycles of the slow ring on the
  extracted core; tcnl reads 0.286% there and 0.221% at ff_hot. The bench's resolution is set
  first by the simulator: at the default relative tolerance (1e-3) with the 0.5 ns longest step a
  ring's four-cycle frequency near 105 MHz scatters by 0.19% of span, and at 1e-4 by 0.02%
  (runs step1, step_rt). The core alone, with ideal loops and at 1e-4, resolves 0.041% at tt (run
  sp/icore_tt3); the channel's runs with the samplers clocked cannot afford 1e-4 within the CI's
  time, so ``tcnl_resolution`` stays open.
* RV-2: a second slow node was the loop amplifier's bias, nbias (250 um2 of gate on 1 uA, 145 to
  165 ns); a 4 uA diode leg settles it by 0.6 us. Start-up now settles within 0.55 to 0.62 us at
  every corner and in its fundamental mode (ci5); ``startup_drift`` is still open at tt and
  ff_hot (0.18% and 0.06%), where the simulator's scatter is of that size.
* RV-3: noise 82 to 133 uV (ci5).
* RV-4: phase margin 57.3 degrees or more and unity gain 6.0 MHz or more at ss_cold and ff_hot
  (ci5); the run at tt stopped at 25.7 ns (see RV-5).
* RV-5: open again. The bench's bias current now comes through the generator's 20 Mohm and a 1 pF
  line, but in ci5 every run at tt of tcnl, loop, kick and overrange, and overrange at ss_cold,
  stopped on a too small time step 0.3 to 0.7 ns after a sampling-clock edge. The node named is
  the first one that fails ngspice's convergence test (ibias, or inp), not the cause: at the loop
  run's stop the count samplers sat at their balance point, their inputs C and CN still equal at
  power-up (run st/probe). Gear, xmu, itl4, gmin and an ideal bias source each moved a stop or
  left it, but none removed them all; reltol 1e-4 ran the tuning curve at tt past its stop at
  about 2.2 times the run time (Design failures, section Time-step stops).
* RV-6: met. With the counter's third cut the counter settles 2.16 to 2.75 steps inside its
  windows at the three corners (ci5) and 1.98 steps or more at the five crossed corners
  (``doc/corners.md``), and steps reads 0.477% at ss_cold, where it read 29.5%.
* RV-7: the configurations run one after the other, each on every core; the core's tuning curve
  and the open-loop reference run without the samplers, and the steps and over-range posts replay
  the recorded sampler words through the logic instead of co-simulating it. The whole CI took 99
  minutes in ci5 (``doc/simulation_cost.md``).
* RV-8: open. A saff with a 0.6 um input pair and charge-cancelling dummies met both kick rows at
  tt (0.068% and 0.155%, run kick_d06) but its runs stopped on the same time-step failure, and it
  was taken back (see Design failures, section Samplers' kickback, third cut).
* RV-9: open, 0.763% at tt and 0.557% at ff_hot (ci5).
* The drawn core: its configuration ends SIGNOFF PASS (run core3): DRC and LVS clean, extraction,
  and its own tuning curve on the extracted core alone, with ideal loops in place of the blocks
  not yet drawn, 0.205%, 0.164% and 0.264% at tt, ss_cold and ff_hot.

Status after the fourth cut
---------------------------

Figures are from run ``ci6`` (the whole CI on a clean clone at commit 8902480, ring core
extracted) and from the single-bench runs named in ``signoff/pending`` and ``doc/failures.md``.

* RV-1: met at every corner and in mismatch: tcnl reads 0.138%, 0.237% and 0.203% at tt, ss_cold
  and ff_hot and 0.149 to 0.271% in the ten mismatch samples (ci6). The bench clocks the samplers'
  front ends (``benches/sampler_front.inc``, the saff's StrongARM and isolating inverters, which
  are all that a ring node sees of it) and runs at reltol 2e-4. Ring crossings count with 0.1 V of
  hysteresis: a 3.7 mV kickback dip at a crossing had counted one edge twice (Design failures,
  section Time-step stops and bench cost, fourth cut). ``tcnl_resolution`` is open: the halves of
  a level now differ by the kickback's beat with the clock (RV-8), 0.074% at ss_cold and up to
  0.75% at ff_hot.
* RV-2: start-up settles within 0.57 to 0.62 us at every corner in its fundamental mode (ci6);
  ``startup_drift`` is open, 0.025 to 0.185%: at reltol 1e-4 the drift at tt read larger, not
  smaller (run s2/startup4_tt), so it is a slow tail of the circuit and not the simulator's scatter.
* RV-3: noise 82 to 133 uV (ci6).
* RV-4: met at every corner: phase margin 57.4 degrees or more and unity gain 5.93 MHz or more
  (ci6).
* RV-5: the tuning-curve, loop and kick runs no longer stop (reltol 2e-4 and 1e-4, sampler front
  ends). The cause was not found: a 60 ns piece of the loop bench reproduces the old stop, and every
  change to the circuit or the step moves it (runs dbg/*, fam/*). The over-range runs at tt and
  ss_cold and the pulse run at ss_cold, at the default tolerance, still stop.
* RV-6: met (counter margin 2.16 to 2.75 steps, ci6).
* RV-7: the whole CI took 72 minutes in ci6, the sign-off runs about 71 of the 90 allowed
  (``doc/simulation_cost.md``).
* RV-8: open: kick_shift_pct 0.635% and kick_wander_pct 0.282% at tt (ci6).
* RV-9: open: 0.811% at tt and 0.927% at ff_hot (ci6) on the pulse bench's new plan, which starts
  the rings at mid-scale so that the first level is not read while ring A starts. The converter's
  rising output is where the charge goes (Design failures, section Pulse energy, third cut); an
  input filter that halves Y's excursion read 0.354% at tt and was not taken.
* The drawn core: its configuration ends SIGNOFF PASS in ci6.

Status after the fifth cut
--------------------------

Figures are from run ``ci7`` (the whole CI on a clean clone at commit a236a8c, ring core
extracted) and from the single-bench runs named in ``signoff/pending`` and ``doc/failures.md``.
No run of ci7 stopped.

* RV-1: met at every corner and in mismatch: tcnl reads 0.155%, 0.224% and 0.088% at tt, ss_cold
  and ff_hot, below the open-loop reference's 0.204%, 0.286% and 0.105%, and 0.132 to 0.155% in the
  ten mismatch samples (ci7). ``tcnl_resolution`` is open at 0.051 to 0.067% (0.388 to 0.753% in
  ci6): with the kickback cancelled, what remains reads as a slow tail after each step up.
* RV-2: start-up settles within 0.56 to 0.59 us at every corner in its fundamental mode (ci7).
  ``startup_drift`` reads 0.005 to 0.043% at tt and ff_hot and 0.078% after the dead start at
  ss_cold. With the clock held low that start reads 0.003% and every slow node is still: the drift
  is the residue of the kickback's beat with the clock and the simulator's scatter, not a slow mode
  (Design failures, sections Start-up drift, fifth cut, and The fifth cut put together).
* RV-3: noise 81 to 130 uV (ci7).
* RV-4: met at every corner: phase margin 56.6 degrees or more and unity gain 6.38 MHz or more
  (ci7); the aim of 60 degrees is not reached at tt (58.3) or ss_cold (56.6).
* RV-5: no run stopped in ci7. The stops were not root-caused; the benches that clock the samplers
  run at reltol 2e-4 or 1e-4, which ran every start-up of a sample of eight through (Design
  failures, section Samplers' kickback, fourth cut).
* RV-6: met (counter margin 2.22 to 2.94 steps, ci7).
* RV-7: the whole CI took 56 minutes in ci7 (``doc/simulation_cost.md``).
* RV-8: met at tt: kick_shift_pct 0.080% and kick_wander_pct 0.157% (ci7). The saff's input pair
  went from 1.2 to 0.6 um and each input drives a 0.5 um PMOS dummy whose channel opens and closes
  opposite to it; the charge into VR per rising clock edge went from +0.96 to +1.65 fC to -0.13 to
  +0.09 fC over the three corners (``make saff-edge``).
* RV-9: open: 0.345% at tt, 2.09% at ss_cold and 0.145% at ff_hot (ci7). The converter's cascode
  regulators run at 10 uA behind 1 pF hold capacitors, so the converter's output now keeps its
  charge; what remains is the loop, whose Y falls far enough below VR in a full-range rise that RY
  carries more than the ring draws at -FS and the ring stops for 38 to 55 ns.
* Over-range (DR-7): recover_cycles 11, 11 and 7 to 8 at tt, ss_cold and ff_hot (ci7); the
  converter's faster regulators end its slow restart after a clipped output.
* The drawn core: its configuration ends SIGNOFF PASS in ci7.

Status after the third stage
----------------------------

Figures are from run ``ci9`` (the whole CI on a clean clone at commit c2794df, ring core
extracted), from ``ci8`` (the same at commit 46ebf05, with the logic before its repair) and from
the single runs named.

* RV-1 to RV-9 stand as after the fifth cut: the analog circuit and its benches did not change,
  and ci9's analog figures equal ci7's. RV-7: the whole CI took 55 minutes in ci9.
* RV-10: met. The steps run carries no ovr inside +-FS after start-up at any corner (project row
  ``steps_ovr_in_range``, ci9); the same samples of ci8 through the logic before its repair
  carried ovr on 56 samples at ss_cold, where the rings read advances of 3 to 30 steps. The
  over-range run flags +-2 FS at every corner (ci9). At ff_hot the starved ring does not stop:
  it crawls at about 11 MHz, 3 steps a sample, inside the window, while the other ring reads 39
  to 40 steps, above it, and that flags every sample; the over-range post now judges the phase out
  of range from whichever ring leaves the window first.
* RV-11: met in the logic bench (``logic.failures`` 0, ci9): a stopped ring read -1, 0 or 1 at
  every one of the 56 positions and every such sample carried ovr. In the over-range run at
  ss_cold the power-up samples that read 54 and 52 steps through the old logic read -2 and -4
  and carry ovr (ci8's samples replayed through the repaired logic). The pulse run of RV-12 is
  not built yet.

Status after the bench repairs
------------------------------

Figures are from run ``ci10`` (the whole CI on a clean clone at commit 63d5053, ring core
extracted) and from the single runs named, on the same circuit.

* RV-12: built. The pulse run forms the energy from the logic's summed d at every corner. The
  summed d agrees with 14 times the rings' edge difference within 1.83 steps (project
  row 2 steps). At ss_cold ring A stalls at the start of the two larger pulses and the logic flags
  two samples, so ``pulse_ovr`` and ``pulse_energy_nl_pct`` stay open (``signoff/pending``).
* RV-13: met. The detector trips 0.1 V or more under VR over the whole pulse run at every corner
  (least margin 0.122 V at ss_cold); recovery after +-2 FS takes 7 to 12 samples, at the row's limit of
  12 at tt and ss_cold.
* RV-14: met. ``tcnl_open`` runs as ``tcnl`` does, without the loops, and prints its resolution;
  the datasheet gives both figures with both resolutions. The loops buy no tuning-curve linearity
  beyond either bench's resolution.
* RV-15: met in CI; ``make loop-half`` agrees within 1 degree and 3% at ff_hot but not at ss_cold,
  where loop B at +FS moves 1.77 degrees (runs loop_half/full and loop_half/half), listed as
  loop_half_agreement. ff_cold_low was not run.
* RV-16: both kick rows run at every corner with the count lines on saff front ends. The shift holds
  everywhere; the wander misses at tt (0.194%, ring B at 35 MHz), most of it the two rings' own
  beat (0.161% with the clock held), listed in ``signoff/pending``. The model takes its kickback
  at each corner from its own block run, as before.
* RV-17: the R2-1 and RV-6 rows corrected, the design failures rewritten as short notes, the pending
  list rewritten from the runs named in it.
* RV-18: the path is found, not mended. With the ripple on one block's supply at a time the ring
  core's supply carries the tone (datasheet, section What the loops buy).
* RV-3: the noise figure left out the extracted core's starving and copy devices (fingers x0,
  x2 ...). Found now by their gate on TUNEA or TUNEB, noise reads 91 to 148 uV (run noise7).
