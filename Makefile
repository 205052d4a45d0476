PYTHON ?= /usr/bin/python3
export TMPDIR ?= /tmp

SUITES = rtl-test cosim-smoke synth test-estimator model-test meas-test bringup-test

.PHONY: all setup test loop loop-full signoff plots clean
all: estimator

setup:
	bash tools/setup.sh

# every suite of the project's own tests, with one closing tally
test: setup layout
	bash tools/run_tests.sh $(SUITES)

# the main job: the two-run loop and the model at the typical corner, with a table of results
loop: setup layout
	bash tools/main_job.sh

# the whole transistor loop at the typical corner, over two hours on one core
loop-full: setup layout
	LOOP_RUN=full signoff sim signoff/pll.toml loop --corner tt -j 1 --out build/loop-full

signoff: setup layout
	signoff run signoff/pll.toml
	signoff run signoff/vco.toml

plots: setup layout
	bash tools/make_plots.sh

clean:
	rm -rf build

include $(wildcard mk/*.mk)
