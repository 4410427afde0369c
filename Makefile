# Yamber-Tx: build, test and run.
#   make          build the C++ measurement code and loop calculation from source
#   make test     build, the C++ tests, signoff run on every configuration in signoff/,
#                 then print signoff/pending (what .ci/run calls)
#   make loop     the main job: the loop bench at the typical corner (CI's loop bench)
#   make loop-transistor  the loop bench with its settling run on the whole transistor
#                 loop (about 50 minutes a corner; outside CI)
#   make model-bench  the model bench at the typical corner: the pump and filter decks at
#                 the kept table's lock point, then the model's bandwidth, window, peaking
#                 and lock time (about a minute; the rows model_* of signoff/pll.toml)
#   make plots    the PNG plots of doc/plots (tuning curves, lock transient)
#   make layout   the drawn bank's GDS, build/layout/bank.gds (layout/bank.py, the kit's PCells)
#   make bank-netlist  the extracted bank that every bench of signoff/pll.toml simulates:
#                 Magic's C-only extraction of that GDS (signoff extract), fingers merged
#                 (layout/bank_merge.py), build/layout/bank_merged.spice
#   make bank-cm  the bridge's common-mode balance on that netlist at CORNER (default tt):
#                 benches/bank_cm.sh (schematic, extracted devices alone, extracted, and
#                 each node class's share of the wiring in the tank's C), and each bridge
#                 node's and node class's wiring capacitance net to net (layout/bank_caps.py)
#   make osc-tables  the oscillator's tuning tables that the pump and loop benches read,
#                 benches/osc/*.tsv, from the blocks bench at CI's corners (about 16 minutes;
#                 after a change that the blocks bench's osc_table rows flag)
#   make flow     the logic through the kit's stock OpenROAD flow (flow/run.sh): work in
#                 build/flow, figures in build/flow/run
SHELL := /bin/bash
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# the C++ builds on every core of the machine (compilers only; the benches take signoff's)
NPROC := $(shell nproc 2>/dev/null || echo 2)

.PHONY: all setup model test cpp-test rtl-check signoff loop loop-transistor blocks pump model-bench plots crossings osc-tables layout bank-netlist bank-cm flow clean
export PDK_ROOT ?= /opt/pdk

all: model

# what the build and the benches use (Debian packages where missing; ngspice, signoff, kit)
setup:
	@bash .ci/setup

# the measurement code, the loop model around the Verilated logic, and the logic for the
# loop's co-simulation (Icarus, build/cosim/pll_logic.vvp)
model: setup
	$(MAKE) -j$(NPROC) -C model BUILD=$(abspath $(BUILD))
	bash benches/cosim/build.sh rtl $(BUILD)/cosim

cpp-test: model
	$(MAKE) -C model BUILD=$(abspath $(BUILD)) test

# signoff run ends SIGNOFF OPEN while rows stand on signoff/pending; any other failure
# fails the target. signoff/bank.toml reads the GDS that the layout target writes,
# signoff/pll.toml the bank's merged extraction that bank-netlist writes from it.
signoff: model layout bank-netlist
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c; \
	done

# the logic: verilator lint and yosys synthesis without latch or multiple-driver warnings
# (the reset test runs in the logic bench, under signoff)
rtl-check: setup
	$(MAKE) -C rtl lint synth BUILD=$(abspath $(BUILD))/rtl

test: cpp-test rtl-check signoff
	@echo "== signoff/pending (what is not met yet)"
	@cat signoff/pending

loop: model bank-netlist
	signoff sim signoff/pll.toml loop --corner tt

loop-transistor: model bank-netlist
	LOOP_SETTLE=transistor LOOP_TSTOP=850e-9 SIGNOFF_CORNER=$${CORNER:-tt} bash benches/loop.sh

blocks: model bank-netlist
	signoff sim signoff/pll.toml blocks --corner tt

pump: model bank-netlist
	signoff sim signoff/pll.toml pump --corner tt

model-bench: model bank-netlist
	signoff sim signoff/pll.toml model --corner tt

# PN_DUMP: benches/jitter.sh's pn_by_source.tsv for the phase-noise plot (make_plots.sh);
# its tuning run, when build/plots has no table, takes the bank's extraction
plots: model bank-netlist
	PN_DUMP=$(PN_DUMP) bash doc/plots/make_plots.sh

crossings: model bank-netlist
	bash benches/crossings.sh build/crossings

# the oscillator's tuning tables that the pump and loop benches read (benches/osc/*.tsv):
# the blocks bench at CI's three corners, side by side (about 16 minutes); run it after a
# change that the blocks bench's osc_table rows flag, and commit the tables
osc-tables: model bank-netlist
	bash benches/osc_tables.sh

# the drawn bank: KLayout runs layout/bank.py with the kit's PCell library
# (doc/plots/bank_layout.png: $PYTHON_EXE layout/bank_png.py after this)
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bank.py

# the extracted bank for the loop's benches: signoff extract on signoff/pll.toml with
# bank_extracted emptied gives Magic's "c" netlist of the bank's GDS, and bank_merge.py
# merges each device's fingers into the file that signoff/pll.toml's bank names
bank-netlist: layout
	signoff extract signoff/pll.toml -D bank_extracted= --to $(BUILD)/layout/magic --out $(BUILD)/signoff/extract bank
	python3 layout/bank_merge.py $(BUILD)/layout/magic/bank.spice $(BUILD)/layout/bank_merged.spice

bank-cm: bank-netlist
	benches/bank_cm.sh $(BUILD)/layout/bank_merged.spice -c $${CORNER:-tt} -o $(BUILD)/bank_cm/$${CORNER:-tt}
	python3 layout/bank_caps.py $(BUILD)/layout/bank_merged.spice

# the logic's flow: routed, timed at slow and fast, its power at typical (two threads)
flow: model
	bash flow/run.sh

clean:
	rm -rf $(BUILD)
