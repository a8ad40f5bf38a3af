# ADC channel: logic, benches and sign-off

SHELL := /bin/bash
IVERILOG ?= iverilog
RTL := rtl/phase_decode.sv rtl/first_diff.sv rtl/ring_sub.sv rtl/vco_logic.sv
COSIM := build/logic/vco_cosim.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic channel bench crossed test test-scripts test-rtl signoff clean

# whole channel at the typical corner
all: channel

logic: $(COSIM)

$(COSIM): $(RTL) rtl/vco_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(RTL) rtl/vco_cosim.sv

channel: logic
	signoff sim signoff/channel.toml steps --corner tt

# one bench at one corner: make bench BENCH=tcnl CORNER=ss_cold
BENCH ?= steps
CORNER ?= tt
bench: logic
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER) --out build/signoff/bench.$(BENCH).$(CORNER)

# crossed corners, outside CI: the shortest bench of each block
CROSSED := ss_hot_high,ss_cold_passives,ff_cold_low,ff_hot_low,ff_hot_passives
crossed: logic
	signoff sim corners/crossed.toml conv noise counter loop --corner $(CROSSED) --out build/crossed

# script and logic tests, then every sign-off configuration
test: test-scripts test-rtl signoff

test-scripts:
	@for test in tests/*.test.tcl; do \
	  echo "tclsh $$test"; \
	  tclsh $$test || exit 1; \
	done

test-rtl:
	tclsh tests/rtl/run.tcl

signoff: logic
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
