# Gain estimator in the discrete-time loop: Verilated gain_lms (8 taps and 1 tap), loop_filter and dsm

ESTIMATOR_DIR := build/estimator
ESTIMATOR_CXX := g++
ESTIMATOR_CXXFLAGS := -std=c++17 -O2 -Wall
ESTIMATOR_VERILATOR := verilator
ESTIMATOR_VERILATOR_INCLUDE = $(shell $(ESTIMATOR_VERILATOR) --getenv VERILATOR_ROOT)/include

ESTIMATOR_MODEL_SOURCES := model/loop.cpp model/measure.cpp
ESTIMATOR_HEADERS := $(wildcard model/*.h)
ESTIMATOR_RUNTIME := $(ESTIMATOR_DIR)/runtime/verilated.o $(ESTIMATOR_DIR)/runtime/verilated_threads.o
ESTIMATOR_LIBRARIES := \
  $(ESTIMATOR_DIR)/lms8/Vgain_lms8__ALL.a \
  $(ESTIMATOR_DIR)/lms1/Vgain_lms1__ALL.a \
  $(ESTIMATOR_DIR)/filter/Vloop_filter__ALL.a \
  $(ESTIMATOR_DIR)/modulator/Vdsm__ALL.a

.PHONY: estimator test-estimator

estimator: $(ESTIMATOR_DIR)/estimator_test

test-estimator: $(ESTIMATOR_DIR)/estimator_test
	$(ESTIMATOR_DIR)/estimator_test tests/estimator/misses.txt

# One Verilated library per build; the generated make compiles with the same g++.
# $(1): folder, $(2): prefix, $(3): Verilator arguments
define estimator_verilate
	rm -rf $(ESTIMATOR_DIR)/$(1)
	mkdir -p $(ESTIMATOR_DIR)/$(1)
	$(ESTIMATOR_VERILATOR) --cc -Wall --prefix $(2) --Mdir $(ESTIMATOR_DIR)/$(1) $(3)
	$(MAKE) -s -C $(ESTIMATOR_DIR)/$(1) -f $(2).mk CXX=$(ESTIMATOR_CXX) OPT_FAST=-O2 OPT_SLOW=-O1 $(2)__ALL.a
endef

$(ESTIMATOR_DIR)/lms8/Vgain_lms8__ALL.a: rtl/gain_lms.sv
	$(call estimator_verilate,lms8,Vgain_lms8,-GTAPS=8 rtl/gain_lms.sv)

$(ESTIMATOR_DIR)/lms1/Vgain_lms1__ALL.a: rtl/gain_lms.sv
	$(call estimator_verilate,lms1,Vgain_lms1,-GTAPS=1 rtl/gain_lms.sv)

$(ESTIMATOR_DIR)/filter/Vloop_filter__ALL.a: rtl/loop_filter.sv
	$(call estimator_verilate,filter,Vloop_filter,rtl/loop_filter.sv)

$(ESTIMATOR_DIR)/modulator/Vdsm__ALL.a: rtl/dsm.sv
	$(call estimator_verilate,modulator,Vdsm,rtl/dsm.sv)

# Verilator's run-time library, once for all four builds
$(ESTIMATOR_DIR)/runtime/%.o:
	mkdir -p $(@D)
	$(ESTIMATOR_CXX) -std=c++17 -O2 -c -isystem $(ESTIMATOR_VERILATOR_INCLUDE) \
	  -isystem $(ESTIMATOR_VERILATOR_INCLUDE)/vltstd $(ESTIMATOR_VERILATOR_INCLUDE)/$*.cpp -o $@

$(ESTIMATOR_DIR)/estimator_test: tests/estimator/estimator_test.cpp $(ESTIMATOR_MODEL_SOURCES) $(ESTIMATOR_HEADERS) \
                                 $(ESTIMATOR_LIBRARIES) $(ESTIMATOR_RUNTIME)
	$(ESTIMATOR_CXX) $(ESTIMATOR_CXXFLAGS) -pthread -Imodel $(addprefix -I,$(dir $(ESTIMATOR_LIBRARIES))) \
	  -isystem $(ESTIMATOR_VERILATOR_INCLUDE) -isystem $(ESTIMATOR_VERILATOR_INCLUDE)/vltstd \
	  tests/estimator/estimator_test.cpp $(ESTIMATOR_MODEL_SOURCES) $(ESTIMATOR_LIBRARIES) \
	  $(ESTIMATOR_RUNTIME) -o $@
