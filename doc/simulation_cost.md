# Simulation cost

Every ngspice run uses one thread. The figures below were read from named runs on the eight-core
machine that also runs CI; where other runs shared the machine, that is said.

## Rate of the whole channel

The first whole-channel deck (`benches/steps.sp`, tt) simulated 2.6 us in 40 minutes with 0.1 ns
as its longest step, while five other runs shared the machine (run `dev.steps`, schematic). That
is 15 CPU-minutes per simulated microsecond, four times the plan's 3.6. Three causes were measured
on 0.4 to 0.8 us pieces of the same deck:

| change | effect |
|---|---|
| KLU instead of Sparse 1.3 | none (413 s against 416 s for 0.4 us); the device models take 87% of the time |
| longest step 0.5 ns instead of 0.1 ns | 1.2 times faster once the rings run (421 s against 508 s for 0.8 us); ring frequency moved by 4 parts in 10^5 |
| no logic bridges | 1.8 times faster (107 s against 193 s for 0.5 us) |

About 1000 PSP devices are evaluated at every Newton iteration, 64% of them in the 22 samplers, and
the rings' edges hold the step near 80 ps. The bridges into the logic add a breakpoint at every
sampler output edge. With the 0.5 ns longest step the whole channel runs at 8 CPU-minutes per
microsecond with the logic and 5 without it.

## Run time of each bench

Wall time of each run in run `ci1`, the first whole `signoff run` on a clean clone, with eight runs
sharing the eight cores (schematic, trapezoidal integration in every bench):

| bench | simulated | tt | ss_cold | ff_hot | CPU-minutes per us (tt) |
|---|---|---|---|---|---|
| steps | 5.48 us | 2844 s | stopped at 41 ns | 2726 s | 8.6 |
| tcnl | 2.05 us | 587 s | 678 s | 549 s | 4.8 |
| tcnl, ten mismatch samples at tt | 2.05 us | 544 to 621 s | | | 4.8 |
| tcnl_open | 2.05 us | 513 s | 550 s | 507 s | 4.2 |
| loop | 2.4 us | 584 s | 697 s | 548 s | 4.1 |
| startup | 2 x 1.3 us | 688 s | stopped at 87 ns of the second | 669 s | 4.4 |
| noise | .noise | 17 s | 403 s (no operating point) | 13 s | |
| conv | .dc | 1 s | 0 s | 0 s | |

The spec check took 4015 s and the whole of CI 68 minutes. The sixteen tuning-curve runs fill the
cores for about 20 minutes before the steps runs start, and the steps runs set the end.

The plan's budgets (steps 20 minutes a corner, CI 45 minutes on eight cores) are not met: the steps
bench alone needs its 5.48 us, and sixteen tuning-curve runs (three corners, ten mismatch samples and
the open-loop reference) come before it in the order that signoff runs the rows.

## Run time with the drawn core, second cut

Run `ci4` was the whole `.ci/run` on a clean clone at commit 1acd0c5, with the core's configuration
beside the channel's. Its tuning-curve runs took 1121 to 1286 s each at tt and ff_hot (4.06 us
simulated) and 1636 to 1697 s at ss_cold, on the channel and the core alike. With the logic in
co-simulation, ten ngspice runs on eight cores and the core's tuning curve on the whole channel,
the next clean-clone run did not end within CI's 7200 s.

## Run time of the third cut

Run `ci5` is the whole `.ci/run` on a clean clone at commit 05736bd: the core's configuration
first, then the channel's, each with `-j 8`, ring core extracted. It took 99 minutes from start to
verdict: 18 minutes for the core (its three tuning-curve runs, then at reltol 1e-4 on converter,
loops and core, took 13 to 17 minutes), 79 minutes for the channel's rows and 1 minute for its
fault. Wall minutes of each run, eight runs sharing the eight cores:

| bench | simulated | logic | tt | ss_cold | ff_hot | runs |
|---|---|---|---|---|---|---|
| steps | 5.48 us | replayed | 28 | 31 | 26 | 3 |
| tcnl | 4.06 us, 5.03 us at ss_cold | no | stopped at 13 | 28 | 19 | 3, and 10 mismatch samples of 19 to 21 |
| tcnl_open (samplers as capacitors) | as tcnl | no | 4 | 6 | 5 | 3 |
| loop | 2.4 us | no | stopped at once | 14 | 10 | 3 |
| startup | 2 x 1.8 us | no | 16 | 18 | 15 | 3 |
| pulse | 3.09 us | no | 15 | 17 | 14 | 3 |
| counter | 2.0 us | no | 10 | 12 | 9 | 3 |
| overrange | 2.75 us | replayed | stopped at 6 | stopped at 14 | 14 | 3 |
| kick | 2 x 2.25 us | no | stopped at 13 | | | 1 |
| noise, conv | .noise, .dc | | under 1 | under 1 | under 1 | 3 each |

The channel's runs add up to about 554 wall minutes, 88% of its 79 minutes on eight cores; runs
that had not stopped would have added about 50 more. Without co-simulation the steps run costs 5.1
minutes a simulated microsecond at tt, against 8.6 before (run `sp/steps_tt2`, 26 minutes at tt
with six other runs sharing the machine, 0.272% against 0.335% in ci4 at the same corner).

The core's configuration now runs the drawn core alone with ideal loops, which has no other
block's devices; in run core3 (`signoff run signoff/core.toml -j 3` while five other runs shared
the machine) its three runs took 3 to 4 minutes each at reltol 1e-4 and its rows 252 s, and the
whole configuration under six minutes. The project's rows in
`signoff/channel.toml` are ordered so that the over-range, kick and pulse runs start before the
short ones; in ci5 the over-range and kick runs started last and set the end.

The 90-minute budget was not shown met by one named run of the third cut. Run ci5, the whole run, took 99 minutes,
18 of them for the core's configuration as it then was. The committed state runs the core's
faster deck (under six minutes in run core3) before the channel's sign-off, which took 80 minutes
in ci5 with its fault; added up from the two runs this is about 86 minutes, an estimate and not a
measurement. Tighter numerics (reltol 1e-4, which the
tuning-curve resolution needs, or Gear integration, which passed a time-step stop) cost about
three and about 1.5 to 2 times the run time, and do not fit without fewer or shorter channel runs.

## Run time of the fourth cut

The tuning-curve, loop, kick, start-up and pulse benches now clock only the samplers' front ends
(benches/sampler_front.inc), which takes 400 of the channel's 1085 devices out of their runs: 0.6 us
of the tuning curve at tt took 74 s against 105 s with the whole samplers at reltol 1e-3, and 139 s
against 187 s at 1e-4 (runs cost/slim3, cost/sp3, cost/slim4, cost/sp4, four runs sharing the
machine). The tuning curve and the loop run at reltol 2e-4, the kick bench at 1e-4. Single runs,
five to seven runs sharing the machine (schematic with the ring core extracted):

| bench | tolerance | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| tcnl | 2e-4 | 1235 s | 1639 s | 1253 s | s2/tcnl2_* |
| tcnl | 1e-4 | 1495 s | 2040 s | | s2/tcnl_* |
| loop | 2e-4 | 664 s | | | s2/loop2_tt |
| loop | 1e-4 | 966 s | | | s2/loop_tt |
| kick, 2 x 2.4 us | 1e-4 | 1379 s | | | s2/kick2_tt |
| startup | 1e-3 | 522 s | | | s2/startup_tt |
| pulse | 1e-3 | 520 s | | | s2/pulse_tt |
| overrange (whole samplers) | 1e-4 | 1960 s | | | s2/over4_tt |
| overrange (whole samplers) | 2e-4 | 667 s | 777 s | 687 s | over/or_tt1, over/or_ss1, over/or_ff2 |

Run `ci6` is the whole `.ci/run` on a clean clone at commit 8902480: build and tests, then the
core's configuration and the channel's, each with `-j 8`, ring core extracted. It took 72 minutes
from start to verdict (15:51 to 17:03): under four minutes to the core's verdict (SIGNOFF PASS),
66 minutes for the channel's rows and 47 s for its fault. Wall minutes of each run, from its deck's
start to its log's end, eight runs sharing the eight cores:

| bench | simulated | tolerance | tt | ss_cold | ff_hot | runs |
|---|---|---|---|---|---|---|
| steps | 5.48 us | 1e-3 | 23 | 25 | 21 | 3 |
| tcnl (sampler front ends) | 4.06 us, 5.03 us at ss_cold | 2e-4 | 18 | 24 | 18 | 3, and 10 mismatch samples of 17 to 18 |
| tcnl_open (samplers as capacitors) | as tcnl | 1e-3 | 3 | 4 | 3 | 3 |
| loop (sampler front ends) | 2.4 us | 2e-4 | 9 | 10 | 9 | 3 |
| startup (sampler front ends) | 2 x 1.8 us | 1e-3 | 6 | 6 | 6 | 3 |
| pulse (sampler front ends) | 3.76 us | 1e-3 | 8 | stopped at once | 8 | 3 |
| counter | 2.0 us | 1e-3 | 8 | 10 | 7 | 3 |
| overrange | 2.75 us | 1e-3 | stopped at 4 | stopped at 11 | 11 | 3 |
| kick (sampler front ends) | 2 x 2.4 us | 1e-4 | 19 | | | 1 |
| noise, conv | .noise, .dc | | under 1 | under 1 | under 1 | 3 each |

The channel's runs add up to about 450 wall minutes, 6.8 runs on the eight cores on average over
its 66 minutes. The whole sign-off run, core and channel, took about 71 minutes of the 90 allowed
(run ci6). The pulse run at ss_cold and the over-range runs at tt and ss_cold, which stopped, would
have added about 20 minutes of runs; at reltol 2e-4 and 1e-4 a run costs about 1.5 and 1.9 times
its time at 1e-3 (the 0.6 us pieces above, and runs s2/tcnl2_tt and s2/tcnl_tt).

## Run time of the fifth cut

Run `ci7` is the whole `.ci/run` on a clean clone at commit a236a8c: the saff with its kickback
dummies, the converter's hold capacitors and 10 uA regulators, and the tolerances below; ring core
extracted. It took 56 minutes from start to verdict (00:50 to 01:46): the core's configuration
ended SIGNOFF PASS within the first minutes, the channel's rows took 2969 s (49 minutes) and its
fault 39 s. Wall minutes of each run, from its deck's start to its last file, eight runs sharing the
eight cores; no run stopped:

| bench | simulated | tolerance | tt | ss_cold | ff_hot | runs |
|---|---|---|---|---|---|---|
| steps | 5.48 us | 2e-4 | 25 | 26 | 24 | 3 |
| tcnl (sampler front ends) | 4.06 us, 5.03 us at ss_cold | 2e-4 | 9 | 12 | 9 | 3, and 10 mismatch samples of 9 to 10 |
| tcnl_open (samplers as capacitors) | as tcnl | 1e-3 | 2 | 3 | 2 | 3 |
| loop (sampler front ends) | 2.4 us | 1e-4 | 8 | 8 | 7 | 3 |
| startup (sampler front ends) | 2 x 1.8 us | 1e-4 | 8 | 9 | 8 | 3 |
| pulse (sampler front ends) | 3.76 us | 2e-4 | 9 | 9 | 9 | 3 |
| counter | 2.0 us | 2e-4 | 9 | 10 | 8 | 3 |
| overrange | 2.75 us | 2e-4 | 14 | 15 | 13 | 3 |
| kick (sampler front ends) | 2 x 2.4 us | 1e-4 | 10 | | | 1 |
| noise, conv | .noise, .dc | | under 1 | under 1 | under 1 | 3 each |

The channel's runs add up to about 360 wall minutes, 7.3 runs on the eight cores on average over
its 49 minutes. The tighter tolerances cost less than feared: with the dummies the tuning-curve
runs took about half their time in ci6 at the same tolerance, and the steps run at 2e-4 about
what it took at 1e-3 (run kick/steps_rt2_tt, 1325 s, against 21 to 25 minutes in ci6).

## The logic's flow

The flow bench runs OpenROAD with two threads. Run f3 (commit f6013f4) took 5.3 minutes from start
to figures, 316 s of them in the flow from synthesis to the final report (787 cells, 130 um square
core), while other runs shared the eight cores. Run f1 (commit 5f948ec), on a 110 um core at 88% of
its area, took 7.6 minutes.

## Model bench

The model bench runs once a corner: the converter's sweep, the noise and kickback runs and the
Icarus model take under two CPU-minutes together, and the two transient runs take the rest (the
rings with their loops, 1.6 to 2.3 us simulated, and the comparison run, 1.1 us). The CPU time
below is the user time of the whole bench, ngspice and Icarus, with five other runs sharing the
eight cores:

| run | corner | wall | CPU |
|---|---|---|---|
| model_tt | tt | 5.8 min | 8.1 min |
| model_ss_cold | ss_cold | 6.1 min | 8.3 min |
| model_ff_hot | ff_hot | 3.5 min | 5.2 min |
| fault_tt (the planted converter fault) | tt | 3.5 min | 4.4 min |

The same ring run took 178 s at tt with fewer runs beside it (run m3) and 300 s in run model_tt,
so these times move with the machine's load.

## Run time of the third stage

Run `ci8` is the whole `.ci/run` on a clean clone at commit 46ebf05 (the model with its
comparison windows sized from the converter's fit, the flow; the logic before its repair), with an
empty HOME. It took 55 minutes from start to verdict (13:26 to 14:21), while for about ten of
those minutes a flow run and five model runs at the crossed corners (two ngspice runs each) also
shared the eight cores. The core's configuration ended SIGNOFF PASS within two minutes, the
channel's rows took about 51 minutes and its two faults 142 s. Wall minutes of each run, from its
deck's start to its last file:

| bench | tt | ss_cold | ff_hot | runs |
|---|---|---|---|---|
| steps | 26 | 28 | 25 | 3 |
| tcnl | 9 | 12 | 9 | 3, and 10 mismatch samples of 9 to 11 |
| tcnl_open | 2 | 3 | 2 | 3 |
| loop | 7 | 7 | 7 | 3 |
| startup | 8 | 8 | 8 | 3 |
| model (two ngspice runs at once, then Icarus) | 2 | 3 | 2 | 3 |
| flow (OpenROAD on two threads) | 3 | | | 1 |
| overrange | 13 | 14 | 12 | 3 |
| kick | 10 | | | 1 |
| pulse | 8 | 9 | 8 | 3 |
| counter | 9 | 9 | 8 | 3 |
| noise, conv | under 1 | under 1 | under 1 | 3 each |

The model bench at one corner takes 1.5 to 2.6 minutes on a quiet machine (runs fault_ss_cold and
crossed_model): its ring run holds 2.2 us of rings and loops, the comparison 1.1 to 1.5 us, and the
Icarus model 17 s. The logic bench takes about 20 s of one core and the reset test under 2 s, with
its Yosys synthesis (the runs of the logic's branch, `signoff sim` of logic and logic_reset).

The CI run before ci8, on the model's first cut, was recorded by CI at 6801 s, and failed on the
fault whose model bench gave no figure at ss_cold (Design failures, section The model and logic).
Its log's tail shows no time-out; what made it twice ci8's time was not found here, and the run
times above come from this machine.

Run `ci9` is the whole `.ci/run` on a clean clone at commit c2794df (the repaired logic, its bench,
reset test and planted fault), with an empty HOME and nothing else running. It took 55 minutes
(3286 s, 14:22 to 15:17): the core's configuration SIGNOFF PASS within two minutes, the channel's
rows about 49 minutes and its three faults 228 s. Each run took the wall minutes of ci8's table
within a minute or two (steps 24, 26 and 23 minutes; the logic bench and the reset test under a
minute each, the flow 2 minutes, the model 2 minutes a corner). The whole sign-off run, core and
channel, stays within the 90 minutes allowed on eight cores.

## Run time after the bench repairs

Run `ci10` is the whole `.ci/run` on a clean clone at commit 63d5053 (the pulse bench with the
whole sampler and the logic's replay, the reference without loops with clocked front ends, the loop
bench with both tone polarities, the kick bench at every corner), with an empty HOME and nothing
else running. It took 87 minutes (19:08 to 20:35): the core's configuration about 2 minutes, the
channel's rows 79 minutes (4729 s) and its three faults 259 s. That is within the 90 minutes
allowed, with 3 minutes to spare. Wall minutes of each run, from its deck's start to its last file:

| bench | simulated | tolerance | tt | ss_cold | ff_hot | runs |
|---|---|---|---|---|---|---|
| steps | 5.48 us | 2e-4 | 24 | 25 | 24 | 3 |
| tcnl | 4.06 us, 5.03 us at ss_cold | 2e-4 | 12 | 16 | 12 | 3, and 10 mismatch samples of 11 to 12 |
| tcnl_open (clocked front ends, no loops) | as tcnl | 2e-4 | 10 | 14 | 10 | 3 |
| loop (two tone polarities, 1 us windows) | 2 x 3 us | 1e-4 | 24 | 26 | 24 | 3 |
| kick (probe, then clock running and held) | 1.6 + 2 x 3.96 us | 1e-4 | 28 | 32 | 28 | 3 |
| pulse (whole sampler, logic replay) | 2.83 us | 2e-4 | 12 | 13 | 12 | 3 |
| overrange | 2.75 us | 2e-4 | 13 | 14 | 12 | 3 |
| startup | 2 x 1.8 us | 1e-4 | 10 | 11 | 10 | 3 |
| counter | 2.0 us | 2e-4 | 9 | 10 | 9 | 3 |
| model | | | 2 | 3 | 2 | 3 |
| flow, logic, logic_reset, noise, conv | | | 2 or less | | | |

The channel's runs add up to about 570 wall minutes. The long project benches (kick, pulse,
over-range, counter) start only after every locked row's runs, because signoff starts runs in the
order of the rows and the project's rows follow the locked ones; the kick runs, started about 55
minutes in, set the end.

What would bring the whole run to the 30 minutes that the specification aims at, in the order of
what each saves:
- The ten tuning-curve mismatch samples (about 115 CPU-minutes) are the largest item. The locked
  row asks for them; they could run the drawn core alone with its loops (as the core's own bench
  does, about 5 minutes each) if the mismatch that matters is the core's.
- The kick bench's two runs (clock running and held) could share one start-up, and its probe run
  could be taken from the first run's own mid-scale level: about 40 CPU-minutes.
- The loop bench's two polarities at 1 MHz bins cost twice the old bench. Tones chosen per corner
  from the probe frequencies, on 2 MHz bins, would halve it: about 35 CPU-minutes.
- The steps run (73 CPU-minutes) could end each level after its 28 samples of the logic's window
  are read, and start at mid-scale, saving about a fifth.

## Run time of ci12

Run `ci12` is the whole `.ci/run` on a clean clone at commit d8bcadf (the noise post that counts
the ring core's starving and copy devices; the reference's netlist shared with the supply-rejection
bench; the same circuit as ci10), with an empty HOME and nothing else running. It took 108 minutes
(16:38 to 18:26): the tests 1.5 minutes, the core's configuration 1.6 minutes, the channel's rows
100 minutes (6026 s) and its three faults 272 s. The `signoff run` of both configurations took
106 minutes, over the 90 minutes allowed; it stands in `signoff/pending` (signoff_run_minutes).
Wall minutes of each run, from its deck to its last file:

| bench | tt | ss_cold | ff_hot | against ci10 |
|---|---|---|---|---|
| steps | 30 | 31 | 29 | 24, 25, 24 |
| tcnl | 13 | 19 | 13, and 13 to 16 for each of the 10 mismatch samples | 12, 16, 12 |
| tcnl_open | 13 | 17 | 12 | 10, 14, 10 |
| loop | 33 | 35 | 34 | 24, 26, 24 |
| kick | 35 | 38 | 34 | 28, 32, 28 |
| pulse | 17 | 17 | 16 | 12, 13, 12 |
| overrange | 16 | 19 | 18 | 13, 14, 12 |
| startup | 14 | 15 | 14 | 10, 11, 10 |
| counter | 11 | 12 | 10 | 9, 10, 9 |
| model | 2 | 3 | 2 | 2, 3, 2 |

The channel's runs add up to about 720 wall minutes against ci10's 570. The transistor benches ran 8
to 50% longer on the same circuit (the reference's netlist moved into an include file, the noise
deck's comments changed); the cause was not found, and no bench was timed alone on this machine to
find it. The kick runs started 60 minutes in and set the end, as in ci10. The cuts listed in the
section Run time after the bench repairs are what would bring the run back within its budget; none
has been made.

Run `ci13`, the whole `.ci/run` on a clean clone at commit 70e4dd4 (documents changed only, the
same circuit and benches), took 110 minutes (20:47 to 22:37); its `signoff run` took 108 minutes
(20:49 to 22:37), the channel's rows 6138 s and its three faults 267 s. Its benches were not timed
one by one.
