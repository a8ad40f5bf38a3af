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

Figures come from `signoff sim` and `signoff run` on the schematic with the ring core extracted
from its layout (it is drawn; `doc/ring_core.png`), except where a row says schematic core. Each
names its run: `ci4` is the whole `signoff run` on a clean clone at commit 1acd0c5, and the other
names are single-bench runs of the development branches, made at the corner given. The corners
are the specification's: tt (1.2 V, 25 C), ss_cold (ss, 1.08 V, 0 C, rsil lowest) and ff_hot (ff,
1.32 V, 85 C, rsil highest). Every row not met, and every part not built yet, is listed in
`signoff/pending` with its best figure.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| tcnl: tuning-curve nonlinearity, loops closed | 0.3% of span | 0.270% (ci4) | not measured: the slow ring runs near 15 MHz, under 8 cycles a window (ci4) | 0.105% (ci4) | open |
| tcnl_open: the same rings without loops, printed beside | printed | 0.328% (ci4) | | 0.437% (ci4) | reference |
| tcnl_core: tuning curve on the drawn core | 0.3% | 0.270% (ci4) | not measured (ci4) | 0.105% (ci4) | open |
| tcnl_mismatch, ten samples at tt | 0.3% | 0.24 to 0.29% in eight samples; two stopped on a too small time step at the bias input (ci4) | | | open |
| tcnl_resolution (project row) | 0.05% | 0.68% (ci4) | 1.1% (tcnl_ss2, schematic core) | 1.02% (ci4) | open |
| ring_span_low, ring_span_high | 40 / 100 MHz | 29.5 to 105.9 MHz (ci4) | | | met |
| loop_pm, phase margin at +FS and -FS | 55 deg | 59.7 to 73.1 deg (loop4_tt) | 56.6 to 81.3 deg (loop4_ss_cold) | 62.0 to 71.5 deg (loop4_ff_hot) | met |
| loop_ugf, unity-gain frequency | 5 MHz | 9.5 to 18.8 MHz | 6.6 to 17.0 MHz | 11.4 to 18.4 MHz | met |
| loop_pair_margin (project row) | 0.05 V | 0.271 V | 0.104 V | 0.449 V | met |
| noise, converter and loops, 1 Hz to 1 MHz | 200 uV | 100 uV (ci4) | 82 uV (ci4) | 133 uV (ci4) | met |
| steps, eight DC steps, error from the endpoint line | 1% of FS | 0.335% (ci4) | 29.5% (steps_ss1, schematic core): rounds misread before the counter fix, not rerun | 0.321% (ci4) | open at ss_cold |
| steps_span (project row, tt) | 38 LSB | 42.7 LSB (ci4) | | 36.2 LSB (ci4) | met |
| power, analog channel and samplers | 2 mW | 0.774 mW (ci4) | | 0.882 mW (ci4) | met |
| startup, settling to 1% | 2 us | 0.91 us (startup_tt3) | never within 1% (startup_ss1) | 0.50 us (v_startup_ff_hot) | open at ss_cold |
| startup_mode, frequency at mid-scale | 40 to 100 MHz | 73.1 MHz | not measured | 82.5 MHz | open at ss_cold |
| startup_drift (project row) | 0.05% | 0.15 to 0.20% | 2.2 to 5.6% | 0.02 to 0.15% | open |
| counter_margin_steps (project row) | 1 step | 2.44 (cnt4_tt) | 2.18 (cnt4_ss_cold) | 2.78 (cnt4_ff_hot) | met |
| counter_top_ratio (project row) | 1.1 | 1.13 (cnt4_tt) | 1.15 (cnt4_ss_cold) | 1.10 (cnt4_ff_hot) | met |
| kick_shift_pct, kick_wander_pct (project rows, tt) | 0.35%, 0.18% | 0.61 to 0.66%, 0.24 to 0.32% (kick6) | | | open |
| pulse_energy_nl_pct (project row) | 0.3% | 0.70% (pulse3_tt, schematic core) | not measured | 0.78% | open |
| recover_cycles (project row) | 12 cycles | about 18 (over_tt2) | rounds misread before the counter fix, not rerun | | open |
| conv_nl, converter alone (stretch) | 0.10% | 0.045% | 0.038% | 0.038% | met |
| conv_tail_margin, conv_load_margin (project rows) | 0.05 V, 0 V | 0.22 V, 0.097 V | 0.059 V, 0.147 V | 0.40 V, 0.014 V | met |
| DRC, LVS, extraction of the drawn core | zero errors, match | area 5260 um2, wiring 290 fF (ci4) | | | met |
| sndr, model_agreement, logic rows, flow rows | | | | | not built |

The closed loop beats the open-loop reference at tt (0.270% against 0.328%) and at ff_hot (0.105%
against 0.437%), both in ci4, but neither row is resolved better than the bench's own 0.3 to 1.1%: the
samplers' kickback on the ring supply moves each ring's phase at its beat with the clock, which is
the open item that most rows above share. The crossed corners are in `doc/corners.md`, and
`doc/design_review.rst` lists what each row's bench covers.

## Tools

The project needs `signoff`, the sign-off command of this design flow (`signoff help`). It judges
every row of the specification from the benches in `signoff/channel.toml`. Only a run whose last
line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

It also needs ngspice 45 with the IHP SG13G2 kit's OSDI models (under `$PDK_ROOT/ihp-sg13g2`),
Icarus Verilog 13 (the steps and over-range posts replay the recorded sampler outputs through the
logic), Magic with the kit's device
generators, Netgen and KLayout (which `signoff` drives for LVS and DRC), Tcl 8.6 and GNU make.

## Use

```
make          # compile the logic, draw the core and run the whole channel at the typical corner
make layout   # draw the ring core in Magic: build/layout/ring_core.mag and .gds
make picture  # doc/ring_core.png from the drawn core
make test     # measurement and logic tests, then signoff run on every configuration
make crossed  # the shortest bench of each block at the crossed corners (outside CI)
make saff-cin # a sampler's input capacitance at tt, the load that the core's own benches use
```

`make bench BENCH=tcnl CORNER=ss_cold` runs one bench at one corner. `make test` runs the two
configurations one after the other, each on every core: `signoff/core.toml` (kind analog: DRC,
LVS and extraction of the drawn core, and the tuning curve of the core alone, its sampler inputs
as capacitors) and `signoff/channel.toml` (kind models, the whole channel with the ring core
extracted from its layout and the samplers clocked). A whole run takes well over an hour on eight cores;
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
| `rtl/` | the logic in SystemVerilog, its wrapper and the bench that replays recorded sample words through it |
| `tests/` | tests of the measurements and of the logic; `tests/cases/` holds their inputs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, crossed corners, simulation cost and the core's picture |
