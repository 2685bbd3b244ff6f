# Receiver lane: build the C++ link model and measurement tools, and run the tests.
# Library code is model/src/*.cpp; every model/bin/NAME.cpp is a program build/bin/NAME.
# The programs that drive the control logic (VL_PROGS) are also linked with lane_ctrl, Verilated
# from rtl/ into build/vl/, and with model/ctrl/*.cpp (the driver of the Verilated lane_ctrl).
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Imodel/src
LDLIBS   ?= -lm

SRCS  := $(wildcard model/src/*.cpp)
OBJS  := $(patsubst model/src/%.cpp,build/obj/%.o,$(SRCS))
PROGS := $(patsubst model/bin/%.cpp,build/bin/%,$(wildcard model/bin/*.cpp))

# ---- lane_ctrl, Verilated (C++ model of the SystemVerilog; no host-specific -march flag anywhere)
RTL_DIR   ?= rtl
RTL_TOP   ?= $(RTL_DIR)/lane_ctrl.sv
RTL_SRCS  := $(wildcard $(RTL_DIR)/*.sv $(RTL_DIR)/*.svh)
VL_DIR    ?= build/vl
VL_ROOT   := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
VL_LIBS   := $(VL_DIR)/libVlane_ctrl.a $(VL_DIR)/libverilated.a
VL_CFLAGS := -isystem $(VL_DIR) -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd -Imodel/ctrl
VL_PROGS  := build/bin/link_model build/bin/link_test
CTRL_SRCS := $(wildcard model/ctrl/*.cpp)
CTRL_OBJS := $(patsubst model/ctrl/%.cpp,build/obj/ctrl/%.o,$(CTRL_SRCS))

.PHONY: all model test lane logic crossed mismatch clean
all: model
model: $(PROGS)

build/obj/%.o: model/src/%.cpp $(wildcard model/src/*.h)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(filter-out $(VL_PROGS),$(PROGS)): build/bin/%: model/bin/%.cpp $(OBJS) $(wildcard model/src/*.h)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $< $(OBJS) $(LDLIBS)

# Verilator builds the library with its own default optimisation flags (-Os).
$(VL_DIR)/.stamp: $(RTL_SRCS)
	@mkdir -p $(VL_DIR)
	verilator --cc --build -j 2 $(RTL_TOP) -y $(RTL_DIR) -I$(RTL_DIR) --top-module lane_ctrl -Mdir $(VL_DIR) >$(VL_DIR)/verilator.log 2>&1 || (cat $(VL_DIR)/verilator.log; exit 1)
	@touch $@
$(VL_LIBS): $(VL_DIR)/.stamp

build/obj/ctrl/%.o: model/ctrl/%.cpp $(wildcard model/ctrl/*.h) $(wildcard model/src/*.h) $(VL_DIR)/.stamp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(VL_CFLAGS) -c -o $@ $<

$(filter $(VL_PROGS),$(PROGS)): build/bin/%: model/bin/%.cpp $(OBJS) $(CTRL_OBJS) $(VL_LIBS) $(wildcard model/src/*.h) $(wildcard model/ctrl/*.h)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(VL_CFLAGS) -o $@ $< $(CTRL_OBJS) $(OBJS) $(VL_LIBS) -pthread $(LDLIBS)

# The tests: the model's own unit tests, then the whole sign-off.
test: model
	bash tests/run.sh

# The logic bench: lint, synthesis without latches, and the Verilator bench of lane_ctrl.
logic:
	bash tb/run.sh

# One lane run at one corner (typ unless CORNER is given).
CORNER ?= typ
lane: model
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# The crossed corners (a sweep that CI does not run; sweeps/crossed.toml): the ctle, loop and bias
# benches at slow_cold, fast_hot_low, ss_passives_bcs and ff_passives_wcs; the back end's and the CML
# tree's decks (benches backend and tree) there and at typ, slow, fast and ff_hot_high. Its results,
# failures too, are recorded in the datasheet (section Crossed corners); it ends SIGNOFF FAIL while a
# crossed case fails.
crossed: model
	signoff run sweeps/crossed.toml

# The back end over the kit's mismatch (a sweep that CI does not run; sweeps/mismatch.toml): the bench
# backend with one fixed seed a sample, 20 samples at slow, 10 at typ and fast, 5 at each crossing and
# ff_hot_high (65 runs of about 4 CPU-minutes). Its results, failures too, are recorded in the
# datasheet (section Mismatch in the back end); it ends SIGNOFF FAIL while a sample fails.
mismatch:
	signoff run sweeps/mismatch.toml

clean:
	rm -rf build
