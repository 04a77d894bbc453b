# The bit-by-bit model: model/*.cpp around the Verilated gwafir_ctrl (rtl/), one program,
# $(BUILD)/model/gwafir_model. Verilator 5 writes and builds the C++ of the logic in $(BUILD)/model/obj.
# Portable code generation only: no host-specific -march flag. The logic's generated C++ is built
# at -O2 (OPT_FAST; Verilator's own default is -Os): a logic case's training takes ~25% less CPU,
# with its output the same to the byte (ft_real_tt, by hand).
BUILD    ?= ../build
RTL      ?= ../rtl
OBJ      := $(BUILD)/model/obj
BIN      := $(BUILD)/model/gwafir_model
VERILATOR ?= verilator
SRCS     := main.cpp ctrl.cpp
HDRS     := $(wildcard *.hpp)
# the logic's files in the order rtl/files.f gives (the package first, as the modules import it)
RTL_LIST := $(if $(wildcard $(RTL)/files.f),$(addprefix $(RTL)/,$(shell grep -v '^[[:space:]]*\(#\|$$\)' $(RTL)/files.f)))

all: $(BIN)

# Verilator is always asked: it rebuilds only what changed (it keeps its own record of the RTL it
# read), so an RTL file older than the binary (a checkout keeps commit times) is never missed
$(BIN): $(SRCS) $(HDRS) $(RTL_LIST) FORCE
	@test -n "$(RTL_LIST)" || { echo "model: no list of the logic's files ($(RTL)/files.f missing or empty)" >&2; exit 1; }
	@mkdir -p $(OBJ)
	$(VERILATOR) --cc --exe --build -j 2 --top-module gwafir_ctrl --Mdir $(OBJ) \
	  -CFLAGS "-std=c++17 -O2 -I$(CURDIR)" -o gwafir_model \
	  -MAKEFLAGS "OPT_FAST=-O2" \
	  $(abspath $(SRCS)) $(abspath $(RTL_LIST))
	cp $(OBJ)/gwafir_model $@

clean:
	rm -rf $(OBJ) $(BIN)

FORCE:

.PHONY: all clean FORCE
