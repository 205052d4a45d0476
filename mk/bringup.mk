# Bring-up code on the register bus, and its tests against the model
BRINGUP_DIR := build/bringup
BRINGUP_TEST := $(BRINGUP_DIR)/bringup_test
BRINGUP_CC := gcc

# Freestanding, with only the compiler's own headers, so that any use of the C library fails to build.
BRINGUP_CFLAGS = -std=c99 -O2 -Wall -Wextra -pedantic -Werror -ffreestanding -nostdinc \
                 -isystem $(shell $(BRINGUP_CC) -print-file-name=include)

# model.mk is read after this file, so its files are named here rather than through its variables
BRINGUP_MODEL := build/model/libpll_model.a build/model/control8/Vpll_ctrl8__ALL.a \
                 build/model/control1/Vpll_ctrl1__ALL.a build/model/core/Vpll_core__ALL.a \
                 build/model/runtime/verilated.o build/model/runtime/verilated_threads.o

.PHONY: bringup-test

# The object must call nothing that the platform does not supply.
$(BRINGUP_DIR)/pll_bringup.o: firmware/pll_bringup.c firmware/pll_bringup.h
	mkdir -p $(@D)
	$(BRINGUP_CC) $(BRINGUP_CFLAGS) -c $< -o $@
	@undefined="$$(nm -u $@)"; if [ -n "$$undefined" ]; then \
	  echo "pll_bringup.o calls outside itself: $$undefined"; rm -f $@; exit 1; fi

$(BRINGUP_TEST): $(wildcard tests/bringup/*.cpp) $(wildcard tests/bringup/*.h) $(wildcard model/*.h) \
                 $(BRINGUP_DIR)/pll_bringup.o $(BRINGUP_MODEL)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -pthread $(MODEL_INCLUDES) -Ifirmware -Itests/bringup \
	  $(wildcard tests/bringup/*.cpp) $(BRINGUP_DIR)/pll_bringup.o $(BRINGUP_MODEL) -o $@

# the ring out of reach follows the tt blocks file
tests/cases/bringup/blocks_slow_ring.txt: tests/cases/blocks_tt.txt tests/bringup/slow_ring.sh
	sh tests/bringup/slow_ring.sh

bringup-test: $(BRINGUP_TEST) tests/cases/bringup/blocks_slow_ring.txt
	$(BRINGUP_TEST) --blocks tests/cases/blocks_tt.txt --slow-ring tests/cases/bringup/blocks_slow_ring.txt \
	  --misses tests/bringup/misses.txt
