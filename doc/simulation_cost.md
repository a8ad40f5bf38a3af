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

## Run time with the drawn core

Run `ci4` is the whole `.ci/run` on a clean clone at commit 1acd0c5, both configurations side by
side, eight cores, ring core extracted. Its tuning-curve runs took 1121 to 1286 s each at tt and
ff_hot (4.06 us simulated) and 1636 to 1697 s at ss_cold (4.75 us), on the channel and the core
alike. The benches simulate:

| bench | simulated | logic | runs in a whole run |
|---|---|---|---|
| steps | 5.48 us | yes | 3 |
| tcnl | 4.06 us (4.75 us below 1.15 V) | no | 3, and 10 mismatch samples at tt |
| tcnl_open | as tcnl | no | 3 |
| tcnl on the drawn core (signoff/core.toml) | as tcnl | no | 3 |
| overrange | 2.35 us | yes | 3 |
| pulse | 3.09 us | no | 3 |
| loop | 2.4 us | no | 3 |
| startup | 2 x 1.8 us | no | 3 |
| counter | 2.0 us | no | 3 |
| kick | 2 x 2.25 us | no | 1 (tt) |
| noise, conv | .noise, .dc | no | 3 each |

At the measured rates (about 4.8 CPU-minutes per simulated microsecond without the logic and 8.6
with it) this is about 790 CPU-minutes, 99 minutes on eight fully used cores. The whole run
therefore does not meet the 90-minute budget. In `ci4` the core's configuration ran on two cores
and finished after its three tuning-curve runs, which left two cores idle while the channel ran on
six; the Makefile now gives the channel every core. What would bring the run under 90 minutes: a
tuning-curve bench that reaches its resolution with fewer cycles once the kickback beat is gone,
and one tuning-curve run on the drawn core instead of two (the channel's and the core's are the
same deck on the same netlist).
