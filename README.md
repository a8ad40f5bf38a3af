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
from its layout (it is drawn; `doc/ring_core.png`). Each names its run: `ci6` is the whole CI on a
clean clone at commit 8902480, `ci5` the one before it at commit 05736bd, and the other names are
single-bench runs made at the corner given. The corners are the specification's: tt (1.2 V,
25 C), ss_cold (ss, 1.08 V, 0 C, rsil lowest) and ff_hot (ff, 1.32 V, 85 C, rsil highest). Every
row not met, and every part not built yet, is listed in `signoff/pending` with its best figure.

The core's configuration ends SIGNOFF PASS in ci6 (and in run core3): DRC, LVS, extraction and
the core's own tuning curve (the drawn core alone with ideal loops, reltol 1e-4, resolution 0.036
to 0.044% in core3) hold at every corner. The channel's ends SIGNOFF OPEN: all that fails is on the
pending list.

The tuning-curve and loop benches run at reltol 2e-4, the kick bench at 1e-4, and these benches,
with start-up and pulse, clock only the samplers' front ends (`benches/sampler_front.inc`). In ci6
none of them stopped; the over-range runs at tt and ss_cold and the pulse run at ss_cold, at the
default tolerance, still stopped on a too small time step (`doc/failures.md`, Time-step stops).

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| steps, eight DC steps, error from the endpoint line | 1% of FS | 0.146% (ci6) | 0.477% (ci6) | 0.493% (ci6) | met |
| power, analog channel and samplers | 2 mW | 0.784 mW (ci6) | | | met |
| steps_span (project row, tt) | 38 LSB | 42.9 LSB (ci6) | 48.7 LSB | 36.2 LSB | met |
| tcnl: tuning-curve nonlinearity, loops closed, sampler front ends clocked | 0.3% of span | 0.138% (ci6) | 0.237% (ci6) | 0.203% (ci6) | met |
| tcnl_mismatch, ten samples at tt | 0.3% | 0.149 to 0.271% (ci6) | | | met |
| tcnl_open: no loops, samplers as capacitors (reference) | printed | 0.199% (ci6) | 0.330% | 0.126% | reference |
| tcnl_core: the drawn core alone, extracted, ideal loops (core configuration) | 0.3% | 0.205% (core3) | 0.164% (core3) | 0.264% (core3) | met |
| tcnl_resolution (project row) | 0.05% | 0.388%; 0.153 to 0.571% in the mismatch samples (ci6) | 0.074% | 0.753% | open |
| ring_span_low, ring_span_high | 40 / 100 MHz | 29.8 and 106.1 MHz (ci6) | | | met |
| loop_pm, phase margin at +FS and -FS | 55 deg | 59.3 to 71.6 deg (ci6) | 57.4 to 77.0 deg (ci6) | 61.7 to 72.1 deg (ci6) | met |
| loop_ugf, unity-gain frequency | 5 MHz | 9.52 to 18.7 MHz (ci6) | 5.93 to 16.9 MHz | 11.6 to 18.4 MHz | met |
| loop_pair_margin (project row) | 0.05 V | 0.273 V (ci6) | 0.105 V | 0.451 V | met |
| noise, converter and loops, 1 Hz to 1 MHz | 200 uV | 100 uV (ci6) | 82 uV | 133 uV | met |
| startup, settling to 1% | 2 us | 0.58 to 0.59 us (ci6) | 0.60 to 0.62 us | 0.57 to 0.58 us | met |
| startup_mode, frequency at mid-scale | 40 to 100 MHz | 70.0 MHz (ci6) | 61.3 MHz | 83.0 MHz | met |
| startup_drift (project row) | 0.05% | 0.025 to 0.085% (ci6) | 0.043 to 0.109% | 0.124 to 0.185% | open |
| counter_margin_steps (project row) | 1 step | 2.46 (ci6) | 2.16 | 2.75 | met |
| counter_top_ratio (project row) | 1.1 | 1.129 (ci6) | 1.150 | 1.105 | met |
| kick_shift_pct, kick_wander_pct (project rows, tt) | 0.35%, 0.18% | 0.635%, 0.282% (ci6) | | | open |
| pulse_energy_nl_pct (project row) | 0.3% | 0.811% (ci6) | stopped at 0.254 us | 0.927% | open |
| recover_cycles (project row) | 12 cycles | stopped (ci6); 14 at reltol 1e-4 (s2/over4_tt) | stopped | refused: ring B restarted at +2 FS | open |
| conv_nl, converter alone (stretch) | 0.10% | 0.045% (ci6) | 0.038% | 0.037% | met |
| conv_tail_margin, conv_load_margin (project rows) | 0.05 V, 0 V | 0.22 V, 0.097 V (ci6) | 0.059 V, 0.147 V | 0.40 V, 0.014 V | met |
| DRC, LVS, extraction of the drawn core | zero errors, match | area 5260 um2 (ci6) | | | met |
| sndr, model_agreement, logic rows, flow rows | | | | | not built |

The crossed corners are in `doc/corners.md`, and `doc/design_review.rst` lists what each row's
bench covers.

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
extracted from its layout and the samplers clocked). The whole CI took 72 minutes on eight cores in
run ci6; `doc/simulation_cost.md` gives the time of each bench.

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
