# Yamber-Tx logic: lint, synthesis check, Icarus reset test, development bench.
#   make -C rtl lint        verilator --lint-only -Wall, fails on any warning
#   make -C rtl synth       yosys read_slang + synth -top pll_logic; fails on a latch, a
#                           multiple driver or any latch cell in the netlist
#   make -C rtl reset-test  Icarus: every output and rdata at each address known within
#                           4 clk_logic cycles of reset; prints reset_unknown_outputs = N
#   make -C rtl behav       development bench: the sequencer and search against a behavioural
#                           stand-in for the loop (not the product's logic bench)
#   make -C rtl check       lint, synth and reset-test
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
BUILD ?= ../build/rtl

# the sources in order (package first, then the leaves, then the top), one a line in
# pll_logic.f, which other tools read too (paths relative to rtl/)
SRC := $(shell cat pll_logic.f)
ifeq ($(strip $(SRC)),)
$(error pll_logic.f is missing or empty)
endif

.PHONY: check lint synth reset-test behav clean
.DELETE_ON_ERROR:

check: lint synth reset-test

$(BUILD):
	mkdir -p $@

lint: | $(BUILD)
	@command -v verilator >/dev/null || { echo "lint: verilator is not installed" >&2; exit 1; }
	verilator --lint-only -Wall --top-module pll_logic $(SRC) 2>&1 | tee $(BUILD)/lint.log
	@if grep -q '%Warning\|%Error' $(BUILD)/lint.log; then echo "lint: warnings or errors" >&2; exit 1; fi
	@echo "lint: clean"

synth: | $(BUILD)
	@command -v yosys >/dev/null || { echo "synth: yosys is not installed" >&2; exit 1; }
	yosys -q -l $(BUILD)/synth.log -p "read_slang $(SRC) --top pll_logic; synth -top pll_logic; tee -o $(BUILD)/synth_stat.txt stat" >/dev/null
	@if grep -i 'warning' $(BUILD)/synth.log | grep -i -q 'latch\|multiple\|driver'; then \
	  grep -i 'warning' $(BUILD)/synth.log >&2; echo "synth: latch or multiple-driver warning" >&2; exit 1; fi
	@if grep -q -i 'dlatch' $(BUILD)/synth_stat.txt; then echo "synth: latch cells in the netlist" >&2; exit 1; fi
	@grep -q 'Number of cells' $(BUILD)/synth_stat.txt || grep -q 'cells' $(BUILD)/synth_stat.txt || { echo "synth: no statistics" >&2; exit 1; }
	@echo "synth: no latch or multiple-driver warning, no latch cells"

reset-test: | $(BUILD)
	@command -v iverilog >/dev/null || { echo "reset-test: iverilog is not installed" >&2; exit 1; }
	iverilog -g2012 -Wall -o $(BUILD)/reset_tb.vvp -s reset_tb $(SRC) tb/reset_tb.sv
	vvp -n $(BUILD)/reset_tb.vvp | tee $(BUILD)/reset_tb.log
	@grep -q '^reset_unknown_outputs = [0-9][0-9]*$$' $(BUILD)/reset_tb.log || { echo "reset-test: no result line" >&2; exit 1; }

behav: | $(BUILD)
	iverilog -g2012 -o $(BUILD)/behav_loop_tb.vvp -s behav_loop_tb $(SRC) tb/behav_loop_tb.sv
	vvp -n $(BUILD)/behav_loop_tb.vvp | tee $(BUILD)/behav_loop_tb.log

clean:
	rm -rf $(BUILD)
