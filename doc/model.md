# Real-number model

The model in `model/` follows the channel from the differential input to the logic's output `d`
in Icarus Verilog. A converter gives each side its current, a loop per side turns that current
into the current that its ring draws, each ring advances its phase at the frequency that this
current sets, and the ring samplers hand their words to the logic of `rtl/`. Every parameter is
a plain `real` with its unit in its name, and the model bench (`scripts/model_bench.tcl`) fits
them afresh at each corner from block runs on the transistors. Nothing is cached between runs.

## Equations

| module | equation |
|---|---|
| `vi_conv_model` | I_A = I0_A + g1_A v + g2_A v^2 + g3_A v^3 and the same for I_B, with v the input plus a seeded white noise n |
| `loop_model` | I_MC follows I_conv (1 + e1) + e0 with time constant tau; the ring draws I_ring = max(0, 2 I_MC - I_conv) |
| `ring_model` | dphi/dt = 14 f(I_ring) steps, f = F0 + F1 x + F2 x^2 + F3 x^3 with x = I_ring - I_mid; at each clock edge phi changes by -14 f dQ / I_ring |
| `ring_sampler` | the ring's word at the rising clock edge: phi quantized to 14 steps a cycle, the round counts C and D, after the clock to Q |
| `vco_logic` (`rtl/`) | decode, first difference and A - B |

The noise n has the rms in 1 MHz that `.noise` gives for the converter and loops. ngspice's
devices are silent in transient, so this noise is an estimate from `.noise`, white over the
model's 2 ns steps (sigma = v_n sqrt(250 MHz / 1 MHz)).

The ring draws 2 I_MC - I_conv because the starving device MS carries I_MC and the sense
resistor RY carries the difference I_MC - I_conv from Y into the ring's supply. At DC the ring
draws I_conv (1 + 2 e1) + 2 e0. While the loop lags a fast input the ring first moves the other
way, and a ring whose current would fall below zero stops, which is the large-signal loss of the
design review's finding RV-9.

Each edge of the sampling clock takes the samplers' charge dQ from VR, charge that the ring would
otherwise have spent advancing, so the ring loses 14 f dQ / I_ring steps at that edge.

## Where the parameters come from

The model bench runs these decks through the corner's header and netlist (the ring core is
extracted from its layout), each in its own folder of the run:

| parameters | block run | fit |
|---|---|---|
| `CONV_*` | `benches/model_conv.sp`: bias and converter, DC sweep to 1.1 times full scale, each output held at 0.6 V | least-squares cubic of each output current against input |
| `NOISE_UV` | `benches/model_noise.sp`: bias, converter, loops, ring core and counters as in the noise bench, with the sampler inputs as their capacitance and the clock held, `.noise` from 1 Hz to 1 MHz | the noise bench's measurement (`scripts/noise_post.tcl`): the input-referred rms of the converter's, bias's and loops' devices and of the starving and copy devices |
| `RING_*` | `benches/model_rings.sp`: each ring with its loop, counter, sampler inputs (1.48 fF each) and wire estimates, a bench current at Y at -1.05, -0.5, 0, +0.5 and +1.05 times full scale of the converter's current | frequency of ring phase 0 over four whole cycles (the counter's load repeats every four) against 2 I_MC - I_in, least-squares cubic |
| `LOOP_ERROR_*`, `LOOP_GAIN_*` | the same run, I_MC measured by a 0 V source at the copy device's drain | line through I_MC - I_in against I_in |
| `LOOP_TAU_*` | the same run, a quarter-scale step at mid-scale | area between I_MC and its final value, over the step |
| `KICK_RISE_FC`, `KICK_FALL_FC` | `benches/model_kick.sp`: one `saff_front` driven by the ring's output buffers on an ideal VR of 0.6 V | charge per edge, mean of the two input states, times the 11 samplers of a ring |

The clock to Q is 1.5 ns, as the saff bench gives it at tt; the logic registers the words half a
clock period later, so it does not change `d`. The round counts settle 2 steps after their edges,
inside the 4 steps that the decode allows, and a bit reads at random within 0.01 step of its
transition. These three are fixed, not fitted.

## Comparison with the transistors

A separate run (`benches/model_channel.sp`) holds bias, converter, both loops and the ring core
together, with the counters and the sampler inputs as their capacitance and the clock held, so
that no kickback beat scatters the frequencies. The input steps from mid-scale to -0.2 and then
+0.2 times full scale, and a 0 V source at each Y measures the converter's current. Each level
settles 120 ns and is measured over 180 ns, or over eight cycles of the slower ring where these
take longer (at 1.7 MHz/uA of the converter's fitted current at that level), so the comparison
starts after the converter's sweep. With the planted fault below at ss_cold a ring ran at 26 MHz,
and a fixed 180 ns window held four of its edges, one fewer than four whole cycles need (Design
failures, section The model and logic). The model runs
at the same three inputs with its clock stopped and its noise off. For each ring, kf is the
change of frequency over the change of converter current between the two outer levels, and the
bench prints `kf_error_pct = 100 |kf_model - kf_transistors| / kf_transistors`, once for ring A
and once for ring B. The fit never sees this run.

## Spectrum

The model runs a -1 dBFS sine (0.2228 V peak differential) at 99.945 kHz, 131 cycles in 65536
samples at 50 MS/s, with seed 1. `scripts/spectrum.tcl` removes the mean, applies a 4-term
Blackman-Harris window and takes each tone as the 9 bins of its main lobe. `sndr_db` is the tone
against everything else from the fifth bin to 1 MHz. `sfdr_db` is the tone's peak bin against the
largest other bin in the same band: the shaped quantization noise rises toward 25 MHz, so a bin
outside the band is noise that decimation removes, while the harmonics of 100 kHz up to the ninth
lie inside it.

## What the model leaves out

- The rings' own noise and jitter. The model's only noise is the `.noise` estimate at the input.
- The kickback's dependence on the ring's phase. The block run gives the same charge for both
  input states of a saff, so the model takes the same charge at every edge. It shifts the mean
  frequency and leaves out the beat that a node in mid-transition at the edge gives (the kick
  bench's wander row).
- The loop's second-order response and the VR pole near 10 MHz: the loop is first-order with the
  step's time constant, and the ring follows its current at once.
- The loop amplifier's slewing and any DC error that is not linear in the current.
- The converter's output resistance: it is fitted with Y at 0.6 V.
- Mismatch: each corner is one nominal run.

## Results

All figures below are from the model, with its parameters from the block runs of the same run
(schematic, ring core extracted from its layout): run model7, `signoff sim signoff/channel.toml
model --corner tt,ss_cold,ff_hot -j 3`. The wall time is the bench's own clock, with the three
corners sharing the machine.

| corner | run | sndr_db | sfdr_db | kf_error_pct (A, B) | wall time |
|---|---|---|---|---|---|
| tt | model7_tt | 55.05 | 56.11 | 0.166, 0.111 | 4.1 min |
| ss_cold | model7_ss_cold | 51.17 | 51.44 | 0.090, 0.177 | 5.3 min |
| ff_hot | model7_ff_hot | 56.97 | 61.34 | 0.326, 0.087 | 3.7 min |

The specification's SNDR of 46 dB holds at every corner, and the agreement of 3% with a wide
margin. At tt and ss_cold the third harmonic sets both SNDR and SFDR: -56.1 dBc at tt and
-51.4 dBc at ss_cold, where the converter's wider span drives the rings further along their
curvature. Without it the noise and the shaped quantization leave about 61.7 dB at tt (the SNDR's
power less the third harmonic's). At ff_hot, where the span is narrowest, the third harmonic falls
to -61.3 dBc, about as large as the noise (148 uV, -60.5 dB against the tone), and the two with the
quantization make up the SNDR. The stretch SNDR of 52 dB is missed at ss_cold, and the stretch
SFDR of 60 dB is met at ff_hot only.

The block runs behind these figures (schematic, ring core extracted, in the same three runs):

| block run | tt | ss_cold | ff_hot |
|---|---|---|---|
| converter, mid-scale current and gain | 34.39 uA, 83.73 uA/V | 33.57 uA, 103.39 uA/V | 35.07 uA, 63.05 uA/V |
| noise, 1 Hz to 1 MHz | 112.2 uV | 91.9 uV | 148.4 uV |
| ring A at mid-scale, F0 and F1 | 70.74 MHz, 1.810 MHz/uA | 62.27 MHz, 1.659 MHz/uA | 83.97 MHz, 2.042 MHz/uA |
| loop time constant, ring A and B | 7.1, 7.8 ns | 8.2, 9.1 ns | 6.6, 7.0 ns |
| loop DC error at mid-scale | -0.24 uA | -0.29 uA | -0.24 uA |
| samplers' charge per ring, rising and falling edge (drawn from VR) | -0.34, 0.04 fC | 1.41, -1.67 fC | -0.94, 0.64 fC |
| kf, transistors, ring A and B | 1.815, 1.810 MHz/uA | 1.662, 1.657 MHz/uA | 2.052, 2.044 MHz/uA |

## Planted fault

`tests/faults/subtraction_fingers.patch` draws the converter's subtraction sources with twelve
fingers instead of nine. The outputs' mid-scale current falls to 19.1 uA, an output reaches zero
near negative full scale, the ring run leaves that ring's level out of its fit, and the model's
SNDR falls to 38.30 dB at tt (run fault_tt, on a copy of the project with the patch applied),
while the model still agrees with the transistors (0.09% and 0.39%). At ss_cold it reads 20.76 dB
with the comparison's longer windows (372 ns) and an agreement of 0.45 and 0.51% (run
fault_ss_cold).

## Running it

```
make model CORNER=tt
```

runs `signoff sim signoff/channel.toml model --corner tt --out build/signoff/model.tt`. Each block
run, the parameter file `model.params`, the model's words and the logs are in
`build/signoff/model.tt/spec/model/tt/`.
