# Crossed corners

The locked corners pair slow transistors with the low supply, cold and the lowest rsil (ss_cold),
and fast transistors with the high supply, hot and the highest rsil (ff_hot). The specification's
ranges also allow the crossings below. Each block's shortest bench was run once at each of them,
by hand and outside CI, with `make crossed` (configuration `corners/crossed.toml`, which adds the
corners to the channel's configuration). The figures are from the schematic, with the ring core
extracted from its layout where it says so. The runs are `crossed_fast` (conv) and
`crossed_loop` (loop), made while this page was first written, `cnt_crossed` (counter, with the
third cut of the round-trip counter and its read windows), and `xloop_ss_hot_high` (the loop
bench again at ss_hot_high, with its tolerance and samplers of the fourth cut). The noise of the
circuit as it is now is in section Noise below; the two tables here leave it out.

| corner | transistors | supply | temperature | rsil | cap_cmim |
|---|---|---|---|---|---|
| ss_hot_high | ss | 1.32 V | 85 C | highest (wcs) | smallest (bcs) |
| ss_cold_passives | ss | 1.08 V | 0 C | highest (wcs) | smallest (bcs) |
| ff_cold_low | ff | 1.08 V | 0 C | lowest (bcs) | largest (wcs) |
| ff_hot_low | ff | 1.08 V | 85 C | highest (wcs) | smallest (bcs) |
| ff_hot_passives | ff | 1.32 V | 85 C | lowest (bcs) | largest (wcs) |

## What ran

| block | bench |
|---|---|
| bias, vi_conv | `conv` (DC sweep to 1.1 times full scale, nonlinearity and saturation margins) |
| converter and loops | `noise` (.noise, 1 Hz to 1 MHz) |
| loop_ota | `loop` (both loops, both ends of the span) |
| ring core, round-trip counter, samplers, clock buffer | `counter` (the whole channel at -FS, +FS and 1.4 FS; margin of the counter's settling to the decoder's read windows) |

The conv, noise and loop columns were run before the loop amplifier's 4 uA bias leg and the
benches' bias source resistance and line; the counter column after them. The logic was not run at these corners: its shortest bench is the whole-channel steps run (about 26
minutes a corner without co-simulation), which was not run there.

## Results

| corner | conv_nl | tail margin | load margin | loop phase margin | loop unity gain | counter margin | counter top ratio |
|---|---|---|---|---|---|---|---|
| ss_hot_high | 0.029% | 0.300 V | 0.075 V | 60.9 to 72.6 deg (run xloop_ss_hot_high) | 11.4 to 18.4 MHz (run xloop_ss_hot_high) | 2.61 steps | 1.109 |
| ss_cold_passives | 0.023% | 0.054 V | 0.151 V | 56.2 to 70.8 deg | 10.1 to 20.7 MHz | 1.98 steps | 1.131 |
| ff_cold_low | 0.073% | 0.156 V | 0.086 V | 56.7 to 72.3 deg | 6.9 to 17.6 MHz | 2.37 steps | 1.143 |
| ff_hot_low | 0.028% | 0.163 V | 0.013 V | 60.5 to 71.6 deg | 11.1 to 17.5 MHz | 2.37 steps | 1.103 |
| ff_hot_passives | 0.061% | 0.407 V | 0.010 V | 61.6 to 72.6 deg | 7.8 to 14.7 MHz | 2.88 steps | 1.119 |

Every row that these benches judge holds at the crossed corners where the bench ran: converter
nonlinearity at most 0.073% (row 0.10%), tail margin at least 0.054 V (row 0.05 V), phase margin
at least 56.2 degrees (row 55), unity gain at least 6.9 MHz
(row 5 MHz), counter margin at least 1.98 steps (row 1 step) and the counter judged at 1.103 times
the top of the span or more (row 1.1).

What failed:
- The loop bench at ss_hot_high first stopped at 126 ns on a too small time step at node inp, the
  converter input behind its 1 kohm source resistor (run crossed_loop, default tolerance, whole
  samplers). Mended with the loop bench's own changes since: at reltol 2e-4 with the samplers'
  front ends (`benches/sampler_front.inc`) it ran through, with phase margin 60.9 to 72.6 degrees,
  unity gain 11.4 to 18.4 MHz and input pair margin 0.328 V (run xloop_ss_hot_high,
  `signoff sim corners/crossed.toml loop --corner ss_hot_high`, ring core extracted).
- The converter's loads keep only 10 to 13 mV of saturation margin at the fast and hot corners
  with low supply or lowest rsil, as at ff_hot; the project row asks for 0 V and the aim is
  50 mV, which the converter's headroom does not give (see Design failures, section Corners).

## Fifth cut

The fifth cut changed the saff (a 0.6 um input pair with kickback dummies), the converter (10 uA
cascode regulators behind 1 pF hold capacitors) and the benches' tolerances, so the same four
benches ran again at the five crossings, in one `signoff sim corners/crossed.toml conv noise
counter loop --corner ... -j 8` on commit a236a8c (run `crossed5`, ring core extracted):

| corner | conv_nl | tail margin | load margin | loop phase margin | loop unity gain | pair margin | counter margin | counter top ratio |
|---|---|---|---|---|---|---|---|---|
| ss_hot_high | 0.028% | 0.299 V | 0.075 V | 60.0 to 69.7 deg | 11.7 to 18.9 MHz | 0.329 V | 2.72 steps | 1.108 |
| ss_cold_passives | 0.024% | 0.054 V | 0.151 V | 56.9 to 64.6 deg | 12.2 to 21.5 MHz | 0.117 V | 2.04 steps | 1.131 |
| ff_cold_low | 0.072% | 0.156 V | 0.086 V | 55.5 to 73.6 deg | 7.2 to 18.3 MHz | 0.221 V | 2.47 steps | 1.143 |
| ff_hot_low | 0.027% | 0.163 V | 0.013 V | 58.8 to 71.4 deg | 11.6 to 18.5 MHz | 0.236 V | 2.47 steps | 1.104 |
| ff_hot_passives | 0.059% | 0.406 V | 0.011 V | 59.6 to 70.8 deg | 8.3 to 15.7 MHz | 0.445 V | 3.05 steps | 1.120 |

Every row that these benches judge holds where the bench gave a figure: converter nonlinearity at
most 0.072% (row 0.10%), tail margin at least 0.054 V (row 0.05 V), phase margin at least 55.5
degrees (row 55), unity gain at least 7.2 MHz (row 5 MHz),
input pair margin at least 0.117 V (row 0.05 V), counter margin at least 2.04 steps (row 1 step)
and the counter judged at 1.104 times the top of the span or more (row 1.1). The loop ran through
at every crossing, ss_hot_high included.

What failed:
- Phase margin at ff_cold_low is 55.5 degrees, 0.5 above its row (56.7 with the fourth cut).
- The converter's loads keep 11 to 13 mV of saturation margin at the fast and hot corners, as
  before; the row (0 V) holds and the aim (50 mV) does not.
- The logic was not run at these corners (its shortest bench is the whole-channel steps run).

## Noise

The noise bench ran at the five crossings on the circuit as it is now, ring core extracted, with
`signoff sim corners/crossed.toml noise --corner ss_hot_high,ss_cold_passives,ff_cold_low,ff_hot_low,ff_hot_passives -j 5`
(run `crossed_noise7`). The figure counts the converter, the bias, the loop amplifiers and the
core's starving and copy devices (its PMOS with the gate on TUNEA or TUNEB), as at the locked
corners:

| corner | noise, 1 Hz to 1 MHz | of it, starving and copy devices |
|---|---|---|
| ss_hot_high | 149.1 uV | 71.9 uV |
| ss_cold_passives | no operating point | |
| ff_cold_low | 91.9 uV | 41.9 uV |
| ff_hot_low | 147.4 uV | 70.2 uV |
| ff_hot_passives | 120.9 uV | 55.8 uV |

The row (200 uV) holds where the bench gave a figure; the budget of 120 uV (Architecture, section
Accuracy) does not at the hot corners. At ss_cold_passives the deck's own `op` finds a point by
source stepping (VR 0.66 V, TUNE 0.49 V), but the noise analysis's operating point fails gmin and
source stepping and its transient operating point stops on a too small step. This stays listed in
`signoff/pending` (crossed_noise_op). The model's block run of the same devices, a smaller deck, converges there and
reads 113.3 uV (run `crossed_model7`, below).

## Model and the logic's window

The model bench ran once at each crossing, by hand and outside CI (`signoff sim
corners/crossed.toml model --corner ... -j 3`, run `crossed_model7`, ring core extracted, on the
circuit as it is now). Its ring run gives each ring's frequency at
+-1.05 full scale with the converter's own current there, which sets the logic's window:

| corner | model's noise | sndr | sfdr | agreement, rings A and B | ring at -1.05 FS | ring at +1.05 FS |
|---|---|---|---|---|---|---|
| ss_hot_high | 149.1 uV | 57.20 dB | 62.18 dB | 0.40, 0.06% | 37.4 MHz | 95.3 MHz |
| ss_cold_passives | 113.3 uV | 52.67 dB | 53.27 dB | 0.11, 0.20% | 24.1 MHz | 97.8 MHz |
| ff_cold_low | 92.0 uV | 50.72 dB | 50.94 dB | 0.05, 0.06% | 17.8 MHz | 123.7 MHz |
| ff_hot_low | 147.5 uV | 56.53 dB | 59.61 dB | 0.32, 0.15% | 47.6 MHz | 118.0 MHz |
| ff_hot_passives | 120.9 uV | 53.66 dB | 54.50 dB | 0.28, 0.11% | 35.7 MHz | 120.4 MHz |

The SNDR row (46 dB) and the agreement row (3%) hold at every crossing; the stretch SNDR (52 dB)
is missed at ff_cold_low, whose wide span (the lowest rsil with the fastest transistors) drives
the rings furthest along their curvature, and the stretch SFDR (60 dB) is met at ss_hot_high only.
The fastest ring inside +-FS is ff_cold_low's: 122.5 MHz at +FS from the ring's fit, 34.3 steps a
sample against the window's top of 36. The slowest is ss_cold's, a locked corner (15.0 MHz at
-FS). The logic itself ran at the crossings only as its bench sets ring frequencies (`logic`
covers a stopped ring to 1.2 times the fastest top of span); the whole-channel steps run was not
run there.
