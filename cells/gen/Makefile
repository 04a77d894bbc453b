# Cells expanded by a generator: each cells/gen/NAME.cpp prints the whole of cells/NAME.spice
# (its comments and sizes literally, its repeated structure by loops) to stdout.
#   make               build the generators to $(BUILD)/gen/
#   make cells         rewrite cells/NAME.spice from its generator
#   make check         rebuild each generator, regenerate into $(BUILD)/gen/NAME.spice and diff it
#                      against the committed cell: any difference, a missing generator source or
#                      a compiler that does not run fails
#   make check-NAME    the same for one cell
# BUILD and CELLS are relative to this folder (CELLS: where the cells to compare or rewrite are).
BUILD    ?= ../../build
CELLS    ?= ..
CXX      := g++
# Portable code generation only: no host-specific -march flag.
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra

# Listed, not found by wildcard: a missing source is an error, never a cell skipped.
GEN    := ladder clk_dly mult
BINS   := $(GEN:%=$(BUILD)/gen/%)
CHECKS := $(GEN:%=check-%)

all: $(BINS)

# Static pattern rule: a missing NAME.cpp stops make ("No rule to make target").
$(BINS): $(BUILD)/gen/%: %.cpp | $(BUILD)/gen
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BUILD)/gen:
	mkdir -p $@

cells: $(BINS)
	@set -e; for g in $(GEN); do \
	    $(BUILD)/gen/$$g > $(BUILD)/gen/$$g.spice; \
	    cp $(BUILD)/gen/$$g.spice $(CELLS)/$$g.spice; \
	    echo "wrote $(CELLS)/$$g.spice from $$g.cpp"; \
	done

check: $(CHECKS)

# Always recompiled, so a stale binary never stands in for a missing source or compiler.
$(CHECKS): check-%: %.cpp | $(BUILD)/gen
	$(CXX) $(CXXFLAGS) -o $(BUILD)/gen/$* $<
	$(BUILD)/gen/$* > $(BUILD)/gen/$*.spice
	diff -u $(CELLS)/$*.spice $(BUILD)/gen/$*.spice
	@echo "$(CELLS)/$*.spice equals the output of $*.cpp"

clean:
	rm -f $(BINS) $(GEN:%=$(BUILD)/gen/%.spice)

.PHONY: all cells check $(CHECKS) clean
