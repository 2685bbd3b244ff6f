# Receiver lane: build the C++ link model and measurement tools, and run the tests.
# Library code is model/src/*.cpp; every model/bin/NAME.cpp is a program build/bin/NAME.
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Imodel/src
LDLIBS   ?= -lm

SRCS  := $(wildcard model/src/*.cpp)
OBJS  := $(patsubst model/src/%.cpp,build/obj/%.o,$(SRCS))
PROGS := $(patsubst model/bin/%.cpp,build/bin/%,$(wildcard model/bin/*.cpp))

.PHONY: all model test lane clean
all: model
model: $(PROGS)

build/obj/%.o: model/src/%.cpp $(wildcard model/src/*.h)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

build/bin/%: model/bin/%.cpp $(OBJS) $(wildcard model/src/*.h)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $< $(OBJS) $(LDLIBS)

# The tests: the model's own unit tests, then the whole sign-off.
test: model
	bash tests/run.sh

# One lane run at one corner (typ unless CORNER is given).
CORNER ?= typ
lane: model
	signoff sim signoff/lane.toml lane --corner $(CORNER)

clean:
	rm -rf build
