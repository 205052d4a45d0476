# Logic: lint, Icarus benches, d_cosim smoke deck, synthesis check

RTL_CORE_SOURCES := rtl/loop_filter.sv rtl/dsm.sv rtl/gain_lms.sv rtl/pll_core.sv
RTL_SOURCES := $(RTL_CORE_SOURCES) rtl/freq_count.sv rtl/band_search.sv rtl/lock_detect.sv rtl/cycle_slip.sv \
               rtl/sequencer.sv rtl/pll_ctrl.sv
RTL_BUILD   ?= build/rtl
RTL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_IVERILOG := iverilog -g2012 -Wall -Wno-timescale

# The smoke deck's presets: integral 100.25 codes, alpha/g 0.125 codes a cycle at g = 1, band 22.
COSIM_SMOKE_PARAMS := -GINTEGRAL_PRESET=6569984 -GALPHA=8192 -GBAND_PRESET=22

.PHONY: rtl-lint rtl-units rtl-reset rtl-test cosim-smoke synth rtl-force
rtl-force:

rtl-lint: $(RTL_SOURCES) rtl/pll_cosim.v
	verilator --lint-only -Wall --top-module pll_core $(RTL_CORE_SOURCES)
	verilator --lint-only -Wall --top-module pll_cosim rtl/pll_cosim.v $(RTL_CORE_SOURCES)
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module pll_ctrl -GTAPS=1 $(RTL_SOURCES)

# One Icarus bench for each block; each prints PASS and FAIL lines and a closing tally.
RTL_UNIT_BENCHES := units core estimator freq_count band_search lock_detect cycle_slip sequencer pll_ctrl
RTL_BENCH_SOURCES_units       := rtl/loop_filter.sv rtl/dsm.sv
RTL_BENCH_SOURCES_core        := $(RTL_CORE_SOURCES)
RTL_BENCH_SOURCES_estimator   := rtl/gain_lms.sv
RTL_BENCH_SOURCES_freq_count  := rtl/freq_count.sv
RTL_BENCH_SOURCES_band_search := rtl/freq_count.sv rtl/band_search.sv
RTL_BENCH_SOURCES_lock_detect := rtl/lock_detect.sv
RTL_BENCH_SOURCES_cycle_slip  := rtl/cycle_slip.sv
RTL_BENCH_SOURCES_sequencer   := rtl/sequencer.sv
RTL_BENCH_SOURCES_pll_ctrl    := $(RTL_SOURCES)

rtl-units: $(RTL_UNIT_BENCHES:%=$(RTL_BUILD)/%.log)
	@for bench in $(RTL_UNIT_BENCHES); do \
	  printf '%-12s %s\n' $$bench "$$(grep -E '^[0-9]+ passed' $(RTL_BUILD)/$$bench.log)"; done
	@cat $(RTL_UNIT_BENCHES:%=$(RTL_BUILD)/%.log) | awk '/^[0-9]+ passed, [0-9]+ failed$$/ \
	  { passed += $$1; failed += $$3 } END { print passed " passed, " failed " failed" }'
	@failed=0; for bench in $(RTL_UNIT_BENCHES); do \
	  grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/$$bench.log || failed=1; done; exit $$failed

# The log is written whole or not at all, and a bench that stops before its tally fails.
$(RTL_BUILD)/%.log: tests/rtl/%_tb.sv tests/rtl/check.svh $(RTL_SOURCES) rtl-force
	@mkdir -p $(RTL_BUILD)
	@rm -f $(RTL_BUILD)/$*.vvp $@
	@$(RTL_IVERILOG) -I tests/rtl -o $(RTL_BUILD)/$*.vvp $< $(RTL_BENCH_SOURCES_$*) \
	  > $(RTL_BUILD)/$*.compile.log 2>&1 || { cat $(RTL_BUILD)/$*.compile.log; exit 1; }
	@vvp -n $(RTL_BUILD)/$*.vvp > $(RTL_BUILD)/$*.log.new
	@grep -E '^FAIL' $(RTL_BUILD)/$*.log.new | sed 's/^/$*: /' || true
	@grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' $(RTL_BUILD)/$*.log.new || \
	  { echo "$*: no tally"; exit 1; }
	@mv $(RTL_BUILD)/$*.log.new $@

# Prints reset.unknown_outputs for its command bench.
rtl-reset: $(RTL_SOURCES) tests/rtl/reset_tb.sv
	@mkdir -p $(RTL_BUILD)
	@$(RTL_IVERILOG) -o $(RTL_BUILD)/reset.vvp tests/rtl/reset_tb.sv $(RTL_SOURCES)
	@vvp -n $(RTL_BUILD)/reset.vvp > $(RTL_BUILD)/reset.log
	@grep -E '^unknown_outputs = ' $(RTL_BUILD)/reset.log
	@grep -Eq '^unknown_outputs = 0$$' $(RTL_BUILD)/reset.log

rtl-test: rtl-lint rtl-units rtl-reset


# One d_cosim library for each parameter set NAME, from COSIM_PARAMS_NAME (-G options), in
# build/rtl/cosim_NAME/. vlnggen exits 0 when Verilator fails and names the library after the
# first .v file, so the library is removed first and checked for afterwards.
COSIM_PARAMS_smoke := $(COSIM_SMOKE_PARAMS)
.PRECIOUS: $(RTL_BUILD)/cosim_%/parameters $(RTL_BUILD)/cosim_%/pll_cosim.so

$(RTL_BUILD)/cosim_%/parameters: rtl-force
	@mkdir -p $(@D)
	@echo '$(COSIM_PARAMS_$*)' > $@.new
	@cmp -s $@.new $@ && rm $@.new || mv $@.new $@

$(RTL_BUILD)/cosim_%/pll_cosim.so: $(RTL_BUILD)/cosim_%/parameters $(RTL_CORE_SOURCES) rtl/pll_cosim.v
	rm -rf $(@D)/pll_cosim_obj_dir $@
	cd $(@D) && ngspice vlnggen -- --top-module pll_cosim $(COSIM_PARAMS_$*) \
	  $(abspath rtl/pll_cosim.v $(RTL_CORE_SOURCES)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(@D)/vlnggen.log; echo "no d_cosim library built in $(@D)"; exit 1; }

cosim-smoke: $(RTL_BUILD)/cosim_smoke/pll_cosim.so tests/rtl/cosim_smoke.sp
	cd $(RTL_BUILD)/cosim_smoke && ngspice -b $(CURDIR)/tests/rtl/cosim_smoke.sp > smoke.log 2>&1 \
	  || { cat smoke.log; exit 1; }
	@awk '/^(code_|band_out)/ { print $$1, $$2, $$3 } /^(miss:|smoke_failures)/' $(RTL_BUILD)/cosim_smoke/smoke.log
	@grep -Eq '^smoke_failures = 0$$' $(RTL_BUILD)/cosim_smoke/smoke.log

# Fails on any Yosys error, a failed check or a cell left unmapped; prints the cell count.
# ABC's default script (fraig, scorr) ran for over ten minutes on the estimator's multipliers,
# so the mapping here uses a light script. The flow does its own timing-driven synthesis.
RTL_ABC_SCRIPT := +strash;dc2;&get,-n;&nf;&put

synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	@test -f $(RTL_LIBERTY) || { echo "synth: no liberty at $(RTL_LIBERTY)"; exit 1; }
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -p "read_liberty -lib $(RTL_LIBERTY); \
	  read_slang $(RTL_SOURCES); synth -top pll_ctrl -flatten -noabc; \
	  dfflibmap -liberty $(RTL_LIBERTY); abc -script $(RTL_ABC_SCRIPT) -liberty $(RTL_LIBERTY); \
	  opt_clean; check -assert; tee -q -o $(RTL_BUILD)/synth_stat.txt stat -liberty $(RTL_LIBERTY)"
	@! grep -Eq '^ +[0-9]+ +[-0-9.E+]+ +\$$' $(RTL_BUILD)/synth_stat.txt || \
	  { echo "synth: unmapped cells"; grep -E ' \$$' $(RTL_BUILD)/synth_stat.txt; exit 1; }
	@awk '/ cells$$/ { print "cells = " $$1; found = 1 } \
	  /Chip area for module/ { print "area_um2 = " $$NF } \
	  END { exit !found }' $(RTL_BUILD)/synth_stat.txt
