# The lane's measurement programs: each tools/NAME.cpp is one program, built to
# $(BUILD)/tools/NAME (it may include the headers here). `make test` runs every
# tests/tools/test_*.sh through tests/tools/run_all.sh.
BUILD    ?= ../build
CXX      := g++
# Portable code generation only: no host-specific -march flag (gcc 12 miscompiles under one on some hosts).
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra

SRCS := $(wildcard *.cpp)
HDRS := $(wildcard *.hpp)
BINS := $(patsubst %.cpp,$(BUILD)/tools/%,$(SRCS))

all: $(BINS)

$(BUILD)/tools/%: %.cpp $(HDRS) | $(BUILD)/tools
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BUILD)/tools:
	mkdir -p $@

test: all
	TOOLS_BIN=$(abspath $(BUILD)/tools) bash ../tests/tools/run_all.sh

clean:
	rm -f $(BINS)

.PHONY: all test clean
