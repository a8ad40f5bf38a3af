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
from its layout (it is drawn; `doc/ring_core.png`). The sndr, sfdr and model_agreement figures
come from the real-number model (`doc/model.md`), fitted at each corner to block runs on those
netlists. Each names its run: `ci7` is the whole CI on a clean clone at commit a236a8c, `ci6` the
one before it at commit 8902480, and the other names are single-bench runs made at the corner
given; `ci9` is the whole CI on a clean clone at commit c2794df, with the repaired logic, and its
analog runs give ci7's figures, for the circuit and benches are the same. The corners are the specification's: tt (1.2 V,
25 C), ss_cold (ss, 1.08 V, 0 C, rsil lowest) and ff_hot (ff, 1.32 V, 85 C, rsil highest). Every
row not met, and every part not built yet, is listed in `signoff/pending` with its best figure.

The core's configuration ends SIGNOFF PASS in ci9 (and ci7): DRC, LVS, extraction and the core's
own tuning curve (the drawn core alone with ideal loops, reltol 1e-4) hold at every corner. The
channel's ends SIGNOFF OPEN in ci9: all that fails is on the pending list, and its three planted
faults are caught.

The saff's input pair carries charge-cancelling dummies, which keep its kickback off the rings'
supply (RV-8), and the converter's cascode regulators run at 10 uA behind hold capacitors (RV-9).
The benches that clock the samplers run at a tighter tolerance than ngspice's default: kick,
start-up and loop at reltol 1e-4, tuning curve, steps, counter, over-range and pulse at 2e-4; the
tuning-curve, loop, kick, start-up and pulse benches clock only the samplers' front ends
(`benches/sampler_front.inc`). No run stopped in ci7 (`doc/failures.md`, section The fifth cut put
together).

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| steps, eight DC steps, error from the endpoint line | 1% of FS | 0.292% (ci7) | 0.348% (ci7) | 0.246% (ci7) | met |
| power, analog channel and samplers | 2 mW | 0.804 mW (ci7) | | | met |
| steps_span (project row, tt) | 38 LSB | 42.9 LSB (ci7) | 48.7 LSB | 36.3 LSB | met |
| tcnl: tuning-curve nonlinearity, loops closed, sampler front ends clocked | 0.3% of span | 0.155% (ci7) | 0.224% (ci7) | 0.088% (ci7) | met |
| tcnl_open: no loops, samplers as capacitors (reference) | above tcnl | 0.204% (ci7) | 0.286% (ci7) | 0.105% (ci7) | tcnl below it at every corner |
| tcnl_mismatch, ten samples at tt | 0.3% | 0.132 to 0.155% (ci7) | | | met |
| tcnl_core: the drawn core alone, extracted, ideal loops (core configuration) | 0.3% | 0.200% (ci7) | 0.175% (ci7) | 0.264% (ci7) | met |
| tcnl_resolution (project row) | 0.05% | 0.067%; 0.037 to 0.122% in the mismatch samples (ci7) | 0.051% | 0.063% | open |
| ring_span_low, ring_span_high | 40 / 100 MHz | 29.7 and 106.1 MHz (ci7) | | | met |
| loop_pm, phase margin at +FS and -FS | 55 deg | 58.3 to 71.0 deg (ci7) | 56.6 to 70.5 deg (ci7) | 59.9 to 71.2 deg (ci7) | met |
| loop_ugf, unity-gain frequency | 5 MHz | 9.79 to 19.3 MHz (ci7) | 6.38 to 17.5 MHz | 12.1 to 19.4 MHz | met |
| loop_pair_margin (project row) | 0.05 V | 0.275 V (ci7) | 0.107 V | 0.453 V | met |
| noise, converter and loops, 1 Hz to 1 MHz | 200 uV | 99 uV (ci7) | 81 uV | 130 uV | met |
| startup, settling to 1% | 2 us | 0.56 to 0.58 us (ci7) | 0.57 to 0.59 us | 0.57 to 0.58 us | met |
| startup_mode, frequency at mid-scale | 40 to 100 MHz | 69.9 MHz (ci7) | 61.3 MHz | 83.0 MHz | met |
| startup_drift (project row) | 0.05% | 0.011 to 0.043% (ci7) | 0.005 to 0.078% | 0.005 to 0.016% | open at ss_cold |
| counter_margin_steps (project row) | 1 step | 2.58 (ci7) | 2.22 | 2.94 | met |
| counter_top_ratio (project row) | 1.1 | 1.129 (ci7) | 1.149 | 1.103 | met |
| kick_shift_pct, kick_wander_pct (project rows, tt) | 0.35%, 0.18% | 0.080%, 0.157% (ci7) | | | met |
| pulse_energy_nl_pct (project row) | 0.3% | 0.345% (ci7) | 2.09% | 0.145% | open |
| recover_cycles (project row) | 12 cycles | 11 (ci7) | 11 | 7 to 8 | met |
| conv_nl, converter alone (stretch) | 0.10% | 0.044% (ci7) | 0.039% | 0.037% | met |
| conv_tail_margin, conv_load_margin (project rows) | 0.05 V, 0 V | 0.22 V, 0.097 V (ci7) | 0.059 V, 0.147 V | 0.40 V, 0.014 V | met |
| DRC, LVS, extraction of the drawn core | zero errors, match | 106 devices and 36 ports match, area 5260 um2 (ci7) | | | met |
| steps_ovr_in_range (project row): samples of the steps run that carry ovr after start-up, inputs inside +-FS | 0 | 0 (ci9) | 0 (ci9; 56 with the logic's old window in ci8) | 0 (ci9) | met |
| sndr, model, 1 MHz band, -1 dBFS 100 kHz sine | 46 dB | 55.09 dB (ci9) | 51.23 dB, the worst corner (ci9) | 57.09 dB (ci9) | met |
| sndr_stretch (stretch) | 52 dB | 55.09 dB (ci9) | 51.23 dB (ci9) | 57.09 dB (ci9) | missed at ss_cold |
| sfdr_stretch, model, 1 MHz band (stretch) | 60 dB | 55.99 dB (ci9) | 51.46 dB (ci9) | 60.72 dB (ci9) | met at ff_hot only |
| model_agreement, ring frequency per uA at mid-scale, model against transistors, rings A and B | 3% | 0.224%, 0.018% (ci9) | 0.155%, 0.181% (ci9) | 0.211%, 0.126% (ci9) | met |
| logic_bench: failures of the logic's self-checking bench around the model | 0 | 0 of 12677 checks (ci9) | | | met |
| logic_reset: outputs unknown after reset, RTL and gates | 0 | 0 of 358 checks (ci9) | | | met |
| flow_setup: worst setup slack of the routed logic, slow and fast Liberty, 5% derate | 0 ns | 5.133 ns (ci9) | | | met |
| flow_hold: worst hold slack, same corners | 0 ns | 0.129 ns (ci9) | | | met |
| flow_violations: routing DRC and antenna violations | 0 | 0 (ci9) | | | met |

The crossed corners are in `doc/corners.md`, and `doc/design_review.rst` lists what each row's
bench covers.

## Logic flow

`make flow`, and the bench `flow` in `signoff/channel.toml`, take `vco_logic` through the stock
OpenROAD flow on sg13g2_stdcell at 50 MHz with the cell library's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) corners, a hold margin of 0.1 ns and a 5% derate on cells and nets. The routed
block is then timed at each corner alone in OpenSTA with the flow's extracted parasitics, and the
script prints the worst setup and hold slack and the routing violations.

The sample words are registered on CLK's falling edge. Their input delay counts from CLK's rising
edge at the samplers, taken as CLK at the logic's clock port: 1.83 ns late, the clock to Q of a
15 mV input at ss_cold, and 0.39 ns early, a full-swing input at ff_hot (runs saff_edge/ss_cold
and saff_edge/ff_hot, schematic saff). A StrongARM's clock to Q grows without bound as its input
goes to zero (3.64 ns at 10 uV at ss_cold), so the late bound is taken at the smallest input at
which the bit matters. A buffered ring node swings at least 0.3 V within two ring steps, so below
15 mV the node crosses within 0.1 step of the sampling instant, and either reading leaves the
position within 0.6 step of the truth. A bit that resolves later than the bound can reach the
sample register while it changes, and that register then has half a period to settle before the
decode registers read it.

A bound from how rarely a sampler sees a small input does not serve. At ss_cold the clock to Q grows
by 0.25 ns for each factor e less input (1 mV against 10 uV, the deck with `vmid=1m`, run
saff_edge_1mv/ss_cold). The two rings present an input below V to some sampler with a probability
of about V / 19 mV at each sampling instant, so a bit late once a year at 50 MS/s would take about
10.5 ns, more than the half period.

The outputs d, s, ovr and valid leave half the period (10 ns) to their reader, and rst_n is taken
as 2 ns from a register on CLK's rising edge.

With the repaired logic (signed advances, the window of 2 to 36 steps and the check of each word),
run ci9 read a worst setup slack of 5.133 ns at the slow corner (the half-period path from the
sample registers through the decode to the advance registers), a worst hold slack of 0.129 ns at
the fast corner and no routing violation, on the routed layout with its extracted parasitics; the
block has 742 cells without fill in its 130 um square core. The same logic alone (run flow_r1,
`signoff sim signoff/channel.toml flow --corner tt` at commit dbe289c, whose logic differs only in
its comments) routed in 176 s on two cores. The
logic before its repair read 4.119 ns and 0.119 ns with 787 cells (run f3, commit f6013f4).

## Tools

The project needs `signoff`, the sign-off command of this design flow (`signoff help`). It judges
every row of the specification from the benches in `signoff/channel.toml`. Only a run whose last
line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

It also needs ngspice 45 with the IHP SG13G2 kit's OSDI models (under `$PDK_ROOT/ihp-sg13g2`),
Icarus Verilog 13 (the steps and over-range posts replay the recorded sampler outputs through the
logic, and the real-number model, the logic bench and the reset test run in it), Magic with the kit's device
generators, Netgen and KLayout (which `signoff` drives for LVS and DRC), Tcl 8.6 and GNU make. The
logic's flow needs OpenROAD-flow-scripts in `$FLOW_HOME` with its ihp-sg13g2 platform, OpenROAD and
Yosys with `read_slang`, which also makes the reset test's gate netlist.

## Use

```
make          # compile the logic, draw the core and run the whole channel at the typical corner
make layout   # draw the ring core in Magic: build/layout/ring_core.mag and .gds
make picture  # doc/ring_core.png from the drawn core
make test     # measurement and logic tests, then signoff run on every configuration
make crossed  # the shortest bench of each block at the crossed corners (outside CI)
make saff-cin # a sampler's input capacitance at tt, the load that the core's own benches use
make saff-edge # one sampler's kickback charge per clock edge and its clock to Q at tt, ss_cold and ff_hot
make flow     # the logic through the stock OpenROAD flow in build/flow, timed at the slow and fast corners
make model CORNER=tt # the model bench: block runs, the model's fit, its comparison and its spectrum
```

`make bench BENCH=tcnl CORNER=ss_cold` runs one bench at one corner. `make test` runs the two
configurations one after the other, each on every core: `signoff/core.toml` (kind analog: DRC,
LVS and extraction of the drawn core, and the tuning curve of the drawn core alone with ideal
loops) and `signoff/channel.toml` (kind models, the whole channel with the ring core
extracted from its layout and the samplers clocked). The whole CI took 55 minutes on eight cores in
run ci9; `doc/simulation_cost.md` gives the time of each bench.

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
`s` (signed, A + B, a monitor), `ovr` and `valid`. Each ring's advance is signed: a difference of
positions within 8 steps of 56 is a ring that went back (a stopped ring whose node jitters across
its threshold reads -1, never 55). `ovr` flags a sample whose advance on either ring lies outside
2 to 36 steps, the span's ends at every corner, crossed corner and mismatch sample with two steps
of margin (15.0 MHz at ss_cold's -FS reads 3 to 5 steps; 122.5 MHz at ff_cold_low's +FS, 34.3
steps, reads up to 35), or whose word, or the word before it, is no state that a running ring gives (its node
bits switch value more than once from node 0 to node 6). `d` is never held.

## Logic bench and reset test

The bench `logic` (`benches/logic_bench.sv`, `scripts/logic_bench.tcl`) drives `vco_logic` from
the model's ring samplers, with the model's converter, loops and rings at tt, ss_cold and ff_hot
or with ring phases that the bench moves itself: DC and sine inputs, +-2 FS, ring frequencies
from a stopped ring to 1.2 times the fastest top of span, the round counts' settling from 0 to
4 steps, a node jittering across its threshold in a slow and in a stopped ring, reset in mid-stream,
and words that no running ring gives. Every `d`, `s`, `ovr` and `valid` is checked against the
true ring phases at the sampling instants, never against the words, with the window read from the
logic's parameters. It prints `logic.failures` and fails without a figure if it ran no case. The
bench `logic_reset` (`benches/logic_reset.sv`) resets the logic from unknown inputs, at power-up
and in mid-stream, on the RTL and on a Yosys netlist of the kit's cells, and prints
`logic_reset.unknown_outputs`. `make test-rtl` runs both outside signoff.

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block (`saff.spice` holds `saff_front.spice`); `channel.spice`, `rings.spice` and `sampler.spice` are levels |
| `layout/` | `ring_core.tcl`, the Magic script that draws the ring core with the kit's device generators |
| `corners/` | the crossed-corner configuration that `make crossed` runs outside CI |
| `benches/` | ngspice decks, one for each row of the specification (the ring and loop benches clock only the samplers' front ends, `sampler_front.inc`), and the logic's Icarus bench and reset test |
| `scripts/` | Tcl measurements that the benches' post steps run |
| `rtl/` | the logic in SystemVerilog, its wrapper and the bench that replays recorded sample words through it |
| `flow/` | the logic's OpenROAD flow: `run.tcl`, its configuration, constraints, routing grid and the timing run at each corner |
| `model/` | the real-number model of converter, loops, rings and samplers, and its Icarus bench (`doc/model.md`) |
| `tests/` | tests of the measurements and of the logic's runners; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, crossed corners, simulation cost, the model's guide and the core's picture |
