# Logic bench: pll_ctrl closed around the event-driven model, against every corner's blocks file

LOGIC_BENCH_DIR := build/logicbench
LOGIC_BENCH := $(LOGIC_BENCH_DIR)/logic_bench
LOGIC_BENCH_SOURCES := $(wildcard tests/logic/*.cpp)

# model.mk is read after this file, so its files are named here rather than through its variables
LOGIC_BENCH_MODEL := build/model/libpll_model.a build/model/control8/Vpll_ctrl8__ALL.a \
                     build/model/control1/Vpll_ctrl1__ALL.a build/model/core/Vpll_core__ALL.a \
                     build/model/runtime/verilated.o build/model/runtime/verilated_threads.o

.PHONY: logic-bench

$(LOGIC_BENCH): $(LOGIC_BENCH_SOURCES) $(wildcard tests/logic/*.h) $(wildcard model/*.h) $(LOGIC_BENCH_MODEL)
	mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -pthread $(MODEL_INCLUDES) -Itests/logic $(LOGIC_BENCH_SOURCES) \
	  $(LOGIC_BENCH_MODEL) -o $@

logic-bench: $(LOGIC_BENCH)
	$(LOGIC_BENCH) --cases tests/cases --scratch $(LOGIC_BENCH_DIR)
