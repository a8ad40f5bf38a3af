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

Figures come from `signoff run` and `signoff sim` on the schematic with the ring core extracted
from its layout (it is drawn; `doc/ring_core.png`). Each names its run: `ci5` is the whole CI on a
clean clone at commit 05736bd, `ci4` the one before it at commit 1acd0c5, and the other names are
single-bench runs made at the corner given. The corners are the specification's: tt (1.2 V,
25 C), ss_cold (ss, 1.08 V, 0 C, rsil lowest) and ff_hot (ff, 1.32 V, 85 C, rsil highest). Every
row not met, and every part not built yet, is listed in `signoff/pending` with its best figure.

Run `core3` is `signoff run signoff/core.toml` on the final commit's core configuration, which
ends SIGNOFF PASS: DRC, LVS, extraction and the core's own tuning curve (the drawn core alone with
ideal loops, reltol 1e-4, resolution 0.036 to 0.044%) hold at every corner.

In ci5 every run at tt of the tuning-curve, loop, kick and over-range benches, and the over-range
run at ss_cold, stopped on a too small time step at a sampling-clock edge, so those rows have no
figure at tt; the figures there come from the earlier runs named, or from single runs with Gear
integration (`gear/*`), which is not what the sign-off runs.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| steps, eight DC steps, error from the endpoint line | 1% of FS | 0.146% (ci5) | 0.477% (ci5) | 0.493% (ci5) | met |
| power, analog channel and samplers | 2 mW | 0.784 mW (ci5) | | | met |
| steps_span (project row, tt) | 38 LSB | 42.9 LSB (ci5) | 48.7 LSB | 36.2 LSB | met |
| tcnl: tuning-curve nonlinearity, loops closed, samplers clocked | 0.3% of span | stopped (ci5); 0.270% (ci4) | 0.286% (ci5) | 0.221% (ci5) | open at tt |
| tcnl_mismatch, ten samples at tt | 0.3% | 0.171 to 0.376%, three samples over (ci5) | | | open |
| tcnl_open: no loops, samplers as capacitors (reference) | printed | 0.199% (ci5) | 0.330% | 0.126% | reference |
| tcnl_core: the drawn core alone, extracted, ideal loops (core configuration) | 0.3% | 0.205% (core3) | 0.164% (core3) | 0.264% (core3) | met |
| tcnl_resolution (project row) | 0.05% | stopped; 0.19 to 0.74% in the mismatch samples (ci5) | 0.168% | 0.799% | open |
| ring_span_low, ring_span_high | 40 / 100 MHz | stopped (ci5); 29.5 to 105.9 MHz (ci4) | | | open at tt |
| loop_pm, phase margin at +FS and -FS | 55 deg | stopped (ci5); 59.3 to 71.7 deg with Gear (gear/loop) | 57.3 to 73.1 deg (ci5) | 61.7 to 71.9 deg (ci5) | open at tt |
| loop_ugf, unity-gain frequency | 5 MHz | stopped (ci5); 9.51 to 18.6 MHz with Gear (gear/loop) | 6.01 to 16.9 MHz | 11.7 to 18.4 MHz | open at tt |
| loop_pair_margin (project row) | 0.05 V | stopped (ci5); 0.270 V with Gear (gear/loop) | 0.107 V | 0.450 V | open at tt |
| noise, converter and loops, 1 Hz to 1 MHz | 200 uV | 100 uV (ci5) | 82 uV | 133 uV | met |
| startup, settling to 1% | 2 us | 0.55 to 0.58 us (ci5) | 0.60 to 0.62 us | 0.60 to 0.62 us | met |
| startup_mode, frequency at mid-scale | 40 to 100 MHz | 70.0 MHz (ci5) | 61.3 MHz | 83.0 MHz | met |
| startup_drift (project row) | 0.05% | 0.09 to 0.18% (ci5) | 0.008 to 0.031% | 0.026 to 0.060% | open |
| counter_margin_steps (project row) | 1 step | 2.46 (ci5) | 2.16 | 2.75 | met |
| counter_top_ratio (project row) | 1.1 | 1.129 (ci5) | 1.150 | 1.105 | met |
| kick_shift_pct, kick_wander_pct (project rows, tt) | 0.35%, 0.18% | stopped (ci5); 0.978%, 0.21% with Gear (gear/kick); 0.61 to 0.66%, 0.24 to 0.32% (kick6) | | | open |
| pulse_energy_nl_pct (project row) | 0.3% | 0.763% (ci5) | not measured: too few ring cycles | 0.557% | open |
| recover_cycles (project row) | 12 cycles | stopped (ci5); 12 (sp/overrange_tt3, earlier counter) | stopped | refused: ring B restarted at +2 FS | open |
| conv_nl, converter alone (stretch) | 0.10% | 0.045% (ci5) | 0.038% | 0.037% | met |
| conv_tail_margin, conv_load_margin (project rows) | 0.05 V, 0 V | 0.22 V, 0.097 V (ci5) | 0.059 V, 0.147 V | 0.40 V, 0.014 V | met |
| DRC, LVS, extraction of the drawn core | zero errors, match | area 5260 um2 (ci5, core3) | | | met |
| sndr, model_agreement, logic rows, flow rows | | | | | not built |

The counter's third cut (wider keepers and pass gates, read windows one step later) brought the
steps row at ss_cold from 29.5% to 0.477%. The crossed corners are in `doc/corners.md`, and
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
LVS and extraction of the drawn core, and the tuning curve of the drawn core alone with ideal
loops) and `signoff/channel.toml` (kind models, the whole channel with the ring core
extracted from its layout and the samplers clocked). The whole CI took 99 minutes on eight cores in
run ci5, 18 of them for a slower core configuration that now takes under six; `doc/simulation_cost.md`
gives the time of each bench.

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
| `cells/` | one SPICE subcircuit a block (`saff.spice` holds `saff_front.spice`); `channel.spice`, `rings.spice` and `sampler.spice` are levels |
| `layout/` | `ring_core.tcl`, the Magic script that draws the ring core with the kit's device generators |
| `corners/` | the crossed-corner configuration that `make crossed` runs outside CI |
| `benches/` | ngspice decks, one for each row of the specification; the ring and loop benches clock only the samplers' front ends (`sampler_front.inc`) |
| `scripts/` | Tcl measurements that the benches' post steps run |
| `rtl/` | the logic in SystemVerilog, its wrapper and the bench that replays recorded sample words through it |
| `tests/` | tests of the measurements and of the logic; `tests/cases/` holds their inputs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, crossed corners, simulation cost and the core's picture |
