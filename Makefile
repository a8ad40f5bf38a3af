# ADC channel: logic, benches and sign-off

SHELL := /bin/bash
IVERILOG ?= iverilog
RTL := rtl/phase_decode.sv rtl/first_diff.sv rtl/ring_sub.sv rtl/vco_logic.sv
REPLAY := build/logic/vco_replay.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FIRST := $(filter-out signoff/channel.toml,$(CONFIGS))
CORES := $(shell nproc)

.PHONY: all logic layout picture plots channel bench model crossed saff-cin saff-edge flow test test-scripts test-rtl signoff clean

# whole channel at the typical corner
all: channel

logic: $(REPLAY)

# the logic as the steps and over-range posts replay the samplers' words through it
$(REPLAY): $(RTL) rtl/vco_cosim.sv rtl/vco_replay.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL) rtl/vco_cosim.sv rtl/vco_replay.sv

# ring core layout, drawn afresh every time (about 2 s)
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ring_core.tcl \
	  < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -s build/layout/ring_core.mag && test -s build/layout/ring_core.gds
	! grep -i error build/layout/magic.log

# picture of the drawn core for the datasheet
picture: layout
	$(KLAYOUT) -zz -r scripts/layout_png.py -rd gds=build/layout/ring_core.gds \
	  -rd lyp=$(LAYERS) -rd png=doc/ring_core.png

# datasheet curves and results table from a whole run, outside CI:
# make plots RUN=ci10 BUILD=/path/to/clone/build/signoff PSRR=psrr_table.txt
# Matplotlib comes from PyPI into a virtual environment under build/.
PLOTENV := build/plotenv
$(PLOTENV)/bin/python:
	python3 -m venv $(PLOTENV)
	$(PLOTENV)/bin/pip install --quiet matplotlib numpy

plots: $(PLOTENV)/bin/python
	test -n "$(RUN)" && test -d "$(BUILD)" && test -f "$(PSRR)"
	$(PLOTENV)/bin/python scripts/datasheet_plots.py --spec $(BUILD)/channel/spec --run $(RUN) \
	  --psrr $(PSRR),$(PSRR_RUN) --out doc/plots
	python3 scripts/results_table.py --run $(RUN) --build $(BUILD) README.md doc/datasheet.md

channel: logic layout
	signoff sim signoff/channel.toml steps --corner tt

# one bench at one corner: make bench BENCH=tcnl CORNER=ss_cold
BENCH ?= steps
CORNER ?= tt
bench: logic layout
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER) --out build/signoff/bench.$(BENCH).$(CORNER)

# the model bench at one corner: make model CORNER=ss_cold
model: layout
	signoff sim signoff/channel.toml model --corner $(CORNER) --out build/signoff/model.$(CORNER)

# crossed corners, outside CI: the shortest bench of each block
CROSSED := ss_hot_high,ss_cold_passives,ff_cold_low,ff_hot_low,ff_hot_passives
crossed: logic layout
	signoff sim corners/crossed.toml conv noise counter loop --corner $(CROSSED) --out build/crossed

# supply rejection, outside CI: 10 mV on VDD at 1 and 2.7 MHz, with and without the loops, the
# tone in the rings' difference in dBFS (corners/psrr.toml)
# (corner, frequency, with loops, without loops); a run without its figure fails the target
.PHONY: psrr psrr-table
PSRR_RUNS := build/psrr/spec
psrr: logic layout
	-signoff sim corners/psrr.toml psrr psrr_open --corner tt,ss_cold,ff_hot \
	  --at ripple_hz=1e6,2.7e6 -j 2 --out build/psrr
	$(MAKE) --no-print-directory psrr-table

psrr-table:
	@printf '%-8s %-10s %-18s %s\n' corner frequency 'with loops, dBFS' 'without loops, dBFS'; \
	status=0; \
	for corner in tt ss_cold ff_hot; do \
	  for hz in 1000000.0 2700000.0; do \
	    row=""; \
	    for bench in psrr psrr_open; do \
	      value=$$(sed -n 's/^tone_dbfs = //p' $(PSRR_RUNS)/$$bench/$${corner}_ripple_hz_$$hz/run.log 2>/dev/null); \
	      [ -n "$$value" ] || { value=missing; status=1; }; \
	      row="$$row $$(printf '%-18s' $$value)"; \
	    done; \
	    printf '%-8s %-10s%s\n' $$corner "$$(awk "BEGIN { print $$hz / 1e6 }") MHz" "$$row"; \
	  done; \
	done; \
	exit $$status

# One cell deck at one corner, outside signoff: $(call cell_deck,FOLDER,TITLE,PROCESS,TEMP,SUPPLY,DECK)
# writes FOLDER/run.sp (the corner's MOS library, temperature and VDDD, then DECK) and runs it.
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
define cell_deck
mkdir -p $(1)
cp $(SPICEINIT) $(1)/.spiceinit
echo 'setcs sourcepath = ( $$sourcepath $(CURDIR) )' >> $(1)/.spiceinit
printf '%s\n' '* $(2)' \
  '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$(3)' \
  '.temp $(4)' '.param vddd=$(5)' '.include $(CURDIR)/$(6)' > $(1)/run.sp
cd $(1) && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || { cat run.log; exit 1; }
endef

# sampler input capacitance at tt, the load of each ring buffer in the core's own bench
saff-cin:
	rm -rf build/saff_cin
	$(call cell_deck,build/saff_cin,sampler input capacitance at tt,tt,25,1.2,benches/saff_cin.sp)
	grep '^cin_' build/saff_cin/run.log

# one saff's kickback on VR and its clock to Q at tt, ss_cold and ff_hot (benches/saff_edge.sp)
saff-edge:
	rm -rf build/saff_edge
	$(call cell_deck,build/saff_edge/tt,saff kickback and clock to Q at tt,tt,25,1.2,benches/saff_edge.sp)
	$(call cell_deck,build/saff_edge/ss_cold,saff kickback and clock to Q at ss_cold,ss,0,1.08,benches/saff_edge.sp)
	$(call cell_deck,build/saff_edge/ff_hot,saff kickback and clock to Q at ff_hot,ff,85,1.32,benches/saff_edge.sp)
	@for corner in tt ss_cold ff_hot; do \
	  echo "$$corner:"; grep -E '^(kick|clk_q)_[a-z_]* = ' build/saff_edge/$$corner/run.log; \
	done

# the logic through the stock OpenROAD flow, timed at the slow and fast corners (flow/run.tcl)
flow:
	tclsh flow/run.tcl build/flow

# script and logic tests, then every sign-off configuration
test: test-scripts test-rtl signoff

test-scripts: logic
	@for test in tests/*.test.tcl; do \
	  echo "tclsh $$test"; \
	  tclsh $$test || exit 1; \
	done

# the logic bench around the model and the reset test (RTL and gates), outside signoff
test-rtl:
	tclsh scripts/logic_bench.tcl build/logic_bench
	tclsh scripts/logic_reset.tcl build/logic_reset

# The configurations run one after the other, each on every core, so that no more ngspice runs
# than cores share the machine; the short ones (the drawn core) first, the channel last.
signoff: logic layout
	@status=0; \
	for config in $(FIRST) signoff/channel.toml; do \
	  echo "signoff run $$config -j $(CORES)"; \
	  signoff run $$config -j $(CORES) || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# loop gain means at full and at half tone amplitude, outside CI: both amplitudes run side by side
# (one ngspice run each), and the post compares their figures (1 degree, 3%)
HALF := ss_cold,ff_hot,ff_cold_low
.PHONY: loop-half
loop-half: logic layout
	@mkdir -p build/loop_half; status=0; \
	signoff sim corners/crossed.toml loop --corner $(HALF) -j 1 --out build/loop_half/full \
	  > build/loop_half/full.log 2>&1 & full=$$!; \
	signoff sim corners/crossed.toml loop --corner $(HALF) -j 1 --at tonescale=0.5 --out build/loop_half/half \
	  > build/loop_half/half.log 2>&1 & half=$$!; \
	wait $$full || status=1; wait $$half || status=1; \
	tail -n 3 build/loop_half/full.log build/loop_half/half.log; \
	tclsh scripts/loop_post.tcl --compare build/loop_half/full build/loop_half/half || status=1; \
	exit $$status
