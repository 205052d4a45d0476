# Event-driven loop model around the Verilated logic: build/model/pll_model and its library

MODEL_DIR := build/model
MODEL_CXX := g++
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall
MODEL_VERILATOR := verilator
MODEL_VERILATOR_INCLUDE = $(shell $(MODEL_VERILATOR) --getenv VERILATOR_ROOT)/include

MODEL_CORE_RTL := rtl/loop_filter.sv rtl/dsm.sv rtl/gain_lms.sv rtl/pll_core.sv
MODEL_CONTROL_RTL := $(filter-out rtl/pll_cosim.v,$(wildcard rtl/*.sv))

MODEL_SOURCES := $(filter-out model/loop.cpp model/main.cpp model/share_main.cpp,$(wildcard model/*.cpp))
MODEL_HEADERS := $(wildcard model/*.h)
MODEL_RUNTIME := $(MODEL_DIR)/runtime/verilated.o $(MODEL_DIR)/runtime/verilated_threads.o
MODEL_VERILATED := $(MODEL_DIR)/core/Vpll_core__ALL.a $(MODEL_DIR)/control8/Vpll_ctrl8__ALL.a \
                   $(MODEL_DIR)/control1/Vpll_ctrl1__ALL.a
MODEL_INCLUDES = -Imodel -I$(MODEL_DIR)/core -I$(MODEL_DIR)/control8 -I$(MODEL_DIR)/control1 \
                 -isystem $(MODEL_VERILATOR_INCLUDE) -isystem $(MODEL_VERILATOR_INCLUDE)/vltstd

MODEL_OBJECTS := $(patsubst model/%.cpp,$(MODEL_DIR)/objects/%.o,$(MODEL_SOURCES))
MODEL_LIBRARY := $(MODEL_DIR)/libpll_model.a

.PHONY: model model-test

model: $(MODEL_DIR)/pll_model $(MODEL_LIBRARY)

# One Verilated library per build. $(1): folder, $(2): prefix, $(3): Verilator arguments
define model_verilate
	rm -rf $(MODEL_DIR)/$(1)
	mkdir -p $(MODEL_DIR)/$(1)
	$(MODEL_VERILATOR) --cc -Wall --prefix $(2) --Mdir $(MODEL_DIR)/$(1) $(3)
	$(MAKE) -s -C $(MODEL_DIR)/$(1) -f $(2).mk CXX=$(MODEL_CXX) OPT_FAST=-O2 OPT_SLOW=-O1 $(2)__ALL.a
endef

$(MODEL_DIR)/core/Vpll_core__ALL.a: $(MODEL_CORE_RTL)
	$(call model_verilate,core,Vpll_core,--top-module pll_core $(MODEL_CORE_RTL))

$(MODEL_DIR)/control8/Vpll_ctrl8__ALL.a: $(MODEL_CONTROL_RTL)
	$(call model_verilate,control8,Vpll_ctrl8,--top-module pll_ctrl -GTAPS=8 $(MODEL_CONTROL_RTL))

# The one-tap build's tap sits at the lag where the loop's response without the RC filter peaks,
# which the rows check against the eight-tap build's taps (onetap_lag).
MODEL_ONE_TAP_LAG := 2

$(MODEL_DIR)/control1/Vpll_ctrl1__ALL.a: $(MODEL_CONTROL_RTL) mk/model.mk
	$(call model_verilate,control1,Vpll_ctrl1,--top-module pll_ctrl -GTAPS=1 -GLAG=$(MODEL_ONE_TAP_LAG) $(MODEL_CONTROL_RTL))

$(MODEL_DIR)/runtime/%.o:
	mkdir -p $(@D)
	$(MODEL_CXX) -std=c++17 -O2 -c -isystem $(MODEL_VERILATOR_INCLUDE) \
	  -isystem $(MODEL_VERILATOR_INCLUDE)/vltstd $(MODEL_VERILATOR_INCLUDE)/$*.cpp -o $@

$(MODEL_DIR)/objects/%.o: model/%.cpp $(MODEL_HEADERS) $(MODEL_VERILATED)
	mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -DMODEL_ONE_TAP_LAG=$(MODEL_ONE_TAP_LAG) -c $< -o $@

$(MODEL_LIBRARY): $(MODEL_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(MODEL_DIR)/pll_model: $(MODEL_DIR)/objects/main.o $(MODEL_LIBRARY) $(MODEL_VERILATED) $(MODEL_RUNTIME)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -pthread $^ -o $@

# The filter's response share alone, for bench share: no Verilated logic, so a fault's copy builds it in
# seconds.
$(MODEL_DIR)/pll_share: model/share_main.cpp model/response.cpp model/response.h model/rc_filter.h
	mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel model/share_main.cpp model/response.cpp -o $@

# measurement tests
$(MODEL_DIR)/measure_test: tests/model/measure_test.cpp $(MODEL_LIBRARY) $(MODEL_HEADERS) $(MODEL_VERILATED) $(MODEL_RUNTIME)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -pthread $(MODEL_INCLUDES) tests/model/measure_test.cpp $(MODEL_LIBRARY) \
	  $(MODEL_VERILATED) $(MODEL_RUNTIME) -o $@

model-test: $(MODEL_DIR)/measure_test
	$(MODEL_DIR)/measure_test $(MODEL_DIR)
