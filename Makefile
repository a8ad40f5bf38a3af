# ADC channel: logic, benches and sign-off

SHELL := /bin/bash
IVERILOG ?= iverilog
RTL := rtl/phase_decode.sv rtl/first_diff.sv rtl/ring_sub.sv rtl/vco_logic.sv
COSIM := build/logic/vco_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BESIDE := $(filter-out signoff/channel.toml,$(CONFIGS))
CORES := $(shell nproc)

.PHONY: all logic layout picture channel bench crossed test test-scripts test-rtl signoff clean

# whole channel at the typical corner
all: channel

logic: $(COSIM)

$(COSIM): $(RTL) rtl/vco_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL) rtl/vco_cosim.sv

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

channel: logic layout
	signoff sim signoff/channel.toml steps --corner tt

# one bench at one corner: make bench BENCH=tcnl CORNER=ss_cold
BENCH ?= steps
CORNER ?= tt
bench: logic layout
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER) --out build/signoff/bench.$(BENCH).$(CORNER)

# crossed corners, outside CI: the shortest bench of each block
CROSSED := ss_hot_high,ss_cold_passives,ff_cold_low,ff_hot_low,ff_hot_passives
crossed: logic layout
	signoff sim corners/crossed.toml conv noise counter loop --corner $(CROSSED) --out build/crossed

# script and logic tests, then every sign-off configuration; the small ones run beside the
# channel on two more runs, since the channel's queue outlasts theirs and would leave cores idle
test: test-scripts test-rtl signoff

test-scripts:
	@for test in tests/*.test.tcl; do \
	  echo "tclsh $$test"; \
	  tclsh $$test || exit 1; \
	done

test-rtl:
	tclsh tests/rtl/run.tcl

signoff: logic layout
	@mkdir -p build
	@pids=""; \
	for config in $(BESIDE); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "signoff run $$config -j 2, beside the channel, into $$log"; \
	  signoff run $$config -j 2 > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	echo "signoff run signoff/channel.toml -j $(CORES)"; \
	signoff run signoff/channel.toml -j $(CORES) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BESIDE); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

clean:
	rm -rf build
