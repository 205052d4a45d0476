PYTHON ?= /usr/bin/python3
export TMPDIR ?= /tmp

SUITES = rtl-test cosim-smoke synth test-estimator meas-test

.PHONY: all setup test loop signoff plots clean
all: estimator

setup:
	bash tools/setup.sh

# every suite of the project's own tests, with one closing tally
test: setup
	bash tools/run_tests.sh $(SUITES)

# the closed loop on transistors at the typical corner
loop: setup
	LOOP_RUN=full signoff sim signoff/pll.toml loop --corner tt

signoff: setup
	signoff run signoff/pll.toml

plots: setup
	bash tools/make_plots.sh

clean:
	rm -rf build

include $(wildcard mk/*.mk)
