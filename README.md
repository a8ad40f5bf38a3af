# cotrackring

A current-feedback-linearized ring-oscillator ADC channel for the energy readout of a CZT
positron-emission mammography ASIC, in IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 85 C). A
source-degenerated converter turns the differential input into two antiphase currents. Each current
sets the supply current of one 7-stage current-starved ring through a loop that copies the ring's
supply current and forces it equal to the converter's output, which removes the starving mirror's
error. StrongARM flip-flops latch every ring phase and a 2-bit round-trip count at 50 MHz, and the
logic decodes each ring's position modulo 56, takes its advance per sample and subtracts ring B from
ring A.

```
 INP ─┐           IOUTA ┌────────────┐TUNEA ┌─────────────────────────┐ BA, BAN  ┌───────────┐ QA0..10
      │ ┌───────┐ ─────►│ loop_ota A │─────►│ ring_core               │─────────►│ sampler A │──────┐
      ├►│vi_conv│       │ RY, OTA    │◄─Y,VR│  MS, MC = MS, ring A    │ roundtrip A ─ C, D ─►│      │
 INN ─┘ └───────┘       └────────────┘      │  MS, MC = MS, ring B    │ roundtrip B ─ C, D ─►│      │
    ▲         │   IOUTB ┌────────────┐TUNEB │  decaps on VRA, VRB     │─────────►│ sampler B │────┐ │
    │         └────────►│ loop_ota B │─────►└─────────────────────────┘ BB, BBN  └───────────┘    │ │
  bias ◄─ IBIAS (10 uA) └────────────┘               CLKIN ─► clk_buf ─► CLK (22 saff, logic)     ▼ ▼
                                              vco_logic: decode, difference, A - B, ovr ─► d, s, valid
```

## Results

Figures come from `signoff sim` and `signoff run` on the schematic (no block is drawn yet), named by
the run that made them. The corners are the specification's: tt (1.2 V, 25 C), ss_cold (ss, 1.08 V,
0 C, rsil lowest) and ff_hot (ff, 1.32 V, 85 C, rsil highest). Every row not met, and every part
not built yet, is listed in `signoff/pending` with its best figure.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| steps_tt, steps: error of 16-cycle means from the endpoint line | 1% of FS | 0.20% (span 43.9 LSB) | stops at 41 ns; a Gear run misreads rounds | 0.14% (span 37.0 LSB) | tt met, open at ss_cold |
| power, analog channel and samplers | 2 mW | 0.64 mW | | | met |
| tcnl: tuning-curve nonlinearity, loops closed | 0.3% of span | 0.39% | not measured | 0.17% | open |
| tcnl_mismatch, ten samples at tt | 0.3% | 0.19 to 0.84% (nine ran) | | | open |
| tcnl_open: the same rings without loops (reference) | printed | 0.31%, gain 1.02 | not measured, gain 0.99 | 0.37%, gain 1.05 | reference |
| ring_span_low, ring_span_high | 40 / 100 MHz | 31.5 to 110.5 MHz | | | met |
| loop_pm, phase margin at +FS and -FS | 55 deg | 93 to 108 deg | 56 to 83 deg | not measured | open |
| loop_ugf, unity-gain frequency | 5 MHz | 10.6 to 24.9 MHz | 6.1 to 11.1 MHz | not measured | open |
| noise, converter and loops, 1 Hz to 1 MHz | 200 uV | 176 uV | 234 uV | 220 uV | open |
| startup, settling to 1% | 2 us | 0.75 to 0.95 us | not measured | 0.84 to 0.86 us | open |
| startup_mode, frequency at mid-scale | 40 to 100 MHz | 72.9 to 73.2 MHz | not measured | 85.8 MHz | open |
| conv_nl, converter alone (project row, stretch) | 0.10% | 0.045% | 0.038% | 0.038% | met |
| conv_tail_margin, conv_load_margin (project rows) | 0.05 V, 0 V | 0.22 V, 0.097 V | 0.059 V, 0.147 V | 0.40 V, 0.014 V | met |
| steps_span (project row) | 38 LSB | 43.9 LSB | | | met |
| sndr, model_agreement, logic rows, flow rows | | | | | not built |

Figures are from run `ci1`, a whole `signoff run` on a clean clone at commit 58c436a with
trapezoidal integration, except the noise at ss_cold, which comes from the same deck with the
operating-point aids that the noise bench now carries (run `ci2`). The steps figures at ss_cold
are described in `signoff/pending`. `doc/design_review.rst` lists what
each row's bench covers.

## Tools

The project needs `signoff`, the sign-off command of this design flow (`signoff help`). It judges
every row of the specification from the benches in `signoff/channel.toml`. Only a run whose last
line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

It also needs ngspice 45 with the IHP SG13G2 kit's OSDI models (under `$PDK_ROOT/ihp-sg13g2`),
Icarus Verilog 13 with ngspice's `d_cosim` bridge (`ivlng.so`), Magic with the kit's device
generators, Netgen and KLayout (which `signoff` drives for LVS and DRC), Tcl 8.6 and GNU make.

## Use

```
make          # compile the logic, draw the core and run the whole channel at the typical corner
make layout   # draw the ring core in Magic: build/layout/ring_core.mag and .gds
make picture  # doc/ring_core.png from the drawn core
make test     # measurement and logic tests, then signoff run on every configuration
make crossed  # the shortest bench of each block at the crossed corners (outside CI)
```

`make bench BENCH=tcnl CORNER=ss_cold` runs one bench at one corner. `make test` runs the two
configurations side by side: `signoff/channel.toml` (kind models, the whole channel with the ring
core extracted from its layout) and `signoff/core.toml` (kind analog: DRC, LVS and extraction of
the drawn core, and the tuning curve on it). A whole run takes well over an hour on eight cores;
`doc/simulation_cost.md` gives the time of each bench.

## Interface

| port | direction | function |
|---|---|---|
| VDD | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | samplers, clock buffer and logic |
| VSS | supply | ground |
| INP, INN | input | differential input, 0.5 V peak-to-peak full scale, common mode 0.20 V |
| IBIAS | input | 10 uA bias current into the channel |
| CLKIN | input | 50 MHz sampling clock |
| CLK | output | buffered sampling clock for the logic |
| QA0..QA10, QB0..QB10 | output | samples of each ring: Q0..Q6 the phases, Q7, Q8 the round count C, Q9, Q10 its copy D |

The logic `vco_logic` takes QA and QB and gives `d` (signed, A - B, in ring steps per sample),
`s` (A + B, a monitor), `ovr` (either ring's advance outside 6 to 34 steps; `d` is never held) and
`valid`.

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `channel.spice`, `rings.spice` and `sampler.spice` are levels |
| `layout/` | `ring_core.tcl`, the Magic script that draws the ring core with the kit's device generators |
| `corners/` | the crossed-corner configuration that `make crossed` runs outside CI |
| `benches/` | ngspice decks, one for each row of the specification |
| `scripts/` | Tcl measurements that the benches' post steps run |
| `rtl/` | the logic in SystemVerilog and its co-simulation wrapper |
| `tests/` | tests of the measurements and of the logic; `tests/cases/` holds their inputs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, crossed corners, simulation cost and the core's picture |
