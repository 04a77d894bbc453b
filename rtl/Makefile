# gwafir_ctrl: lint and synthesis checks of the controller (run from here or with make -C rtl).
#   make lint    Verilator 5 -Wall lint of the whole controller, then an Icarus elaboration;
#                any warning fails
#   make synth   Yosys (read_slang, built in) synthesis of gwafir_ctrl; fails on any latch
#   make test    the unit benches of tests/rtl (Icarus), "N passed, M failed"
# The tools are the ones on PATH (Verilator 5, Icarus 12+, Yosys with read_slang).
TOP   := gwafir_ctrl
# the logic's files in compile order (the package first): files.f, the one list every tool reads
ifeq ($(wildcard files.f),)
$(error rtl: files.f, the list of the logic's files, is missing)
endif
SRC   := $(shell grep -v '^[[:space:]]*\(#\|$$\)' files.f)
BUILD ?= ../build/rtl
VERILATOR ?= verilator
IVERILOG  ?= iverilog
YOSYS     ?= yosys

.PHONY: all lint synth test clean
all: lint synth

lint:
	@mkdir -p $(BUILD)
	$(VERILATOR) --lint-only -Wall --top-module $(TOP) $(SRC)
	$(IVERILOG) -g2012 -s $(TOP) -o $(BUILD)/lint.vvp $(SRC)
	@echo "lint: $(TOP) clean (Verilator -Wall, Icarus)"

# The latch check selects every latch cell Yosys can leave (coarse $dlatch/$adlatch/$dlatchsr and
# the fine $_DLATCH*_ cells); -assert-none makes Yosys exit non-zero if any is there.
synth:
	@mkdir -p $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth.log -p "read_slang $(SRC); synth -top $(TOP); \
	  select -assert-none t:*latch* t:*LATCH*; tee -o $(BUILD)/synth_stat.txt stat"
	@echo "synth: $(TOP) has no latch (cells: $(BUILD)/synth_stat.txt)"

test:
	bash ../tests/rtl/run.sh

clean:
	rm -rf $(BUILD)
