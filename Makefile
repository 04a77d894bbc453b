# gwafir: build, test and sign off.
#   make               build the measurement programs (tools/), the bit-by-bit model around the
#                      Verilated logic (model/, rtl/), and lint and synthesise the logic (no latch)
#   make test          the tests of the measurement programs, of the model and of the logic
#   make lane CORNER=tt   the transistor lane at one corner (signoff sim; prints every lane figure)
#   make bench B=NAME CORNER=tt   any bench of signoff/gwafir.toml at one corner
#   make check         test, then `signoff run` on each configuration in signoff/, then the pending list
#   make channel       the channel model's bench (S21, FEXT, Rdc, pulse response) in build/channel
#   make plots         the committed PNG plots in doc/ (gnuplot scripts in doc/plots/), from a channel
#                      run and a lane run
#   make crossed       each block's bench at the crossed corners, recorded in doc/crossed.md (outside CI)
#   make sweep         summer, mult and lane at sf, fs, ss cold and ff hot, and the CR slip (DR9),
#                      recorded in doc/sweep.md (outside CI; LANE=0 leaves the lane out)
#   make mixed_lots    the lane with the TX and RX dies at opposite resistor limits, recorded in
#                      doc/mixed_lots.md (outside CI)
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tools model logic kitcells test lane bench check signoff plots clean channel training_spread
all: tools model logic kitcells

# the kit's standard cells that the lane instances, extracted from the kit's layout (C only) by
# signoff's own extraction into build/extracted/CELL.spice; demux and clk_buf simulate these
# (signoff/gwafir.toml)
KIT_CELLS := dfrtp_1 dfrbp_1 dlxtp_1 dlclkp_4 buf_2 buf_8 clkbuf_4 nor2_1
kitcells:
	signoff extract signoff/gwafir.toml $(addprefix sky130_fd_sc_hd__,$(KIT_CELLS))

tools:
	$(MAKE) -C tools

model:
	$(MAKE) -C model

# the logic: Verilator -Wall lint, Icarus elaboration, Yosys (read_slang) synthesis with no latch
logic:
	$(MAKE) -C rtl lint synth

test: tools model
	$(MAKE) -C tools test
	bash tests/model/run.sh
	bash tests/model/perturb.sh
	bash tests/model/refs_margin.sh
	bash tests/model/training_spread.sh
	bash tests/rtl/run.sh
	bash tests/mixed_lots/run.sh



lane: tools kitcells
	signoff sim signoff/gwafir.toml lane --corner $(CORNER)

bench: tools kitcells
	signoff sim signoff/gwafir.toml $(B) --corner $(CORNER)

signoff: tools kitcells
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# `make -j2 check` (as CI runs it) runs the tests and signoff side by side; either failing fails it
check: test signoff
	@echo "== signoff/pending (open items, printed on every run)"; cat signoff/pending

# the channel bench is plain ngspice (the channel holds no kit device); its run folder is build/channel
channel:
	rm -rf build/channel && mkdir -p build/channel/benches build/channel/channel
	cp benches/channel.sp build/channel/benches/ && cp channel/*.spice build/channel/channel/
	printf 'set num_threads=1\nset ngbehavior=hsa\n' > build/channel/.spiceinit
	cd build/channel/benches && SPICE_USERINIT_DIR=.. ngspice -b channel.sp > run.log 2>&1
	grep -E '^(rdc_ohm|s21_db_1ghz|fext_pct|delay_ps) *=' build/channel/benches/run.log

# the plots are made from runs: the channel bench's, and the lane bench's run folder
LANE_RUN ?= build/signoff/gwafir.sim.lane/spec/lane/tt
plots: channel
	gnuplot -e "datafile='build/channel/benches/channel_s21.txt'" doc/plots/channel_loss.gp
	gnuplot -e "datafile='$(LANE_RUN)/lane.wave'; runname='lane bench, tt, schematic'" doc/plots/eye.gp

# ---- crossed corners and the corner sweep (architecture sect. 8, DR19): records, outside CI.
# Corners in benches/corners.toml (outside signoff/, so CI's signoff run does not take them); at most
# two simulations at once. A run that fails is recorded as a failure and the target then fails.
.PHONY: crossed sweep mixed_lots
crossed: tools kitcells
	bash benches/crossed.sh

LANE ?= 1
sweep: tools kitcells
	LANE=$(LANE) bash benches/sweep.sh

clean:
	rm -rf build

# ---- Outside CI: the crosstalk record at tt (DR12, DR23) -------------------------------------------
# The transistor lane at tt three times at the model's worst neighbour skew: first the `lane` bench
# itself (it runs the model steps: switching neighbours, the trained FEXT codes), then on that run's
# codes.txt and params.txt with fl = fr = 0, then with the neighbours quiet (held at '1'). Prints the
# three eye heights and widths (and margins and bit errors) and writes build/xtalk_tt/record.txt,
# failures too. About 40 CPU-minutes (three lane transients and one model run), one core; it needs what
# `make` builds (the measurement programs and the model). The record's `exit` is signoff sim's: the
# two runs on earlier codes print no model_eye_error_pct (it is for the bench's own model run), so
# their model_agreement row is unmeasured and signoff sim exits 1; their figures are still recorded.
XTALK_DIR := build/xtalk_tt
LANE_TT := build/signoff/gwafir.sim.lane/spec/lane/tt
# xtalk_case NAME ENV: one lane run at tt with the environment ENV; its figures into NAME.txt
define xtalk_case
	@echo "== lane at tt: $(1)"
	@rc=0; $(2) signoff sim signoff/gwafir.toml lane --corner tt > $(XTALK_DIR)/$(1).log 2>&1 || rc=$$?; \
	  { echo "signoff_sim_exit = $$rc"; grep -E '^[a-z_0-9]+ = ' $(LANE_TT)/command.log; } > $(XTALK_DIR)/$(1).txt || true; \
	  grep '^lane: ' $(LANE_TT)/command.log > $(XTALK_DIR)/$(1).notes || true
endef
xtalk_tt: all
	rm -rf $(XTALK_DIR) && mkdir -p $(XTALK_DIR)
	$(call xtalk_case,cancelled,)
	@test -f $(LANE_TT)/model/codes.txt && cp $(LANE_TT)/model/codes.txt $(LANE_TT)/model/params.txt $(XTALK_DIR)/ \
	  || { echo "xtalk_tt: the lane bench left no model/codes.txt; see $(XTALK_DIR)/cancelled.log"; exit 1; }
	$(call xtalk_case,uncancelled,GWAFIR_LANE_CODES=$(abspath $(XTALK_DIR)/codes.txt) GWAFIR_LANE_PARAMS=$(abspath $(XTALK_DIR)/params.txt) GWAFIR_LANE_FEXT=zero)
	$(call xtalk_case,quiet,GWAFIR_LANE_CODES=$(abspath $(XTALK_DIR)/codes.txt) GWAFIR_LANE_PARAMS=$(abspath $(XTALK_DIR)/params.txt) GWAFIR_LANE_NEIGHBOURS=quiet)
	@{ echo "# gwafir crosstalk record at tt (make xtalk_tt): the transistor lane (schematic) at the model's"; \
	   echo "# worst neighbour skew, $$(date -u +%Y-%m-%dT%H:%MZ), $$(git rev-parse --short HEAD 2>/dev/null || echo 'no git')$$(git diff --quiet 2>/dev/null || echo ' (uncommitted changes)')"; \
	   echo "# codes (model, tt):"; grep -v '^#' $(XTALK_DIR)/codes.txt | sed 's/^/#   /'; \
	   printf '%-12s %8s %14s %13s %14s %11s %14s\n' case exit eye_height_mv eye_width_ui eye_margin_mv bit_errors bits_compared; \
	   for c in quiet uncancelled cancelled; do \
	     f=$(XTALK_DIR)/$$c.txt; g() { awk -v n=$$1 '$$1 == n { v = $$3 } END { print (v == "" ? "none" : v) }' $$f; }; \
	     printf '%-12s %8s %14s %13s %14s %11s %14s\n' $$c $$(g signoff_sim_exit) $$(g eye_height_mv) $$(g eye_width_ui) \
	       $$(g eye_margin_mv) $$(g bit_errors) $$(g bits_compared); \
	   done; \
	   awk '$$1 == "eye_height_mv" { h[FILENAME] = $$3 } END { q = h["$(XTALK_DIR)/quiet.txt"]; \
	     u = h["$(XTALK_DIR)/uncancelled.txt"]; c = h["$(XTALK_DIR)/cancelled.txt"]; \
	     if (q > 0 && u != "" && c != "") printf "# eye height against the quiet eye: uncancelled %.1f %%, cancelled %.1f %%\n", 100 * u / q, 100 * c / q; \
	     else print "# eye height against the quiet eye: not computed (a run gave no eye, or the quiet eye is closed)" }' \
	     $(XTALK_DIR)/quiet.txt $(XTALK_DIR)/uncancelled.txt $(XTALK_DIR)/cancelled.txt; } > $(XTALK_DIR)/record.txt
	@cat $(XTALK_DIR)/record.txt
.PHONY: xtalk_tt

# the mixed-lot lane (DR15, DR20): TX and RX dies at opposite resistor limits, both ways, recorded in
# doc/mixed_lots.md (outside CI)
mixed_lots: tools model kitcells
	bash benches/mixed_lots.sh

# how far the training's end spreads (doc/training_spread.md; outside CI): the model bench's
# params.txt at each corner (run here when missing), then 60 trainings a corner on the model
SPREAD_DIR ?= build/training_spread
SPREAD_CORNERS ?= tt ss_hot ff_cold
SPREAD_SEEDS ?= 20
training_spread: tools model kitcells
	@mkdir -p $(SPREAD_DIR)
	@for c in $(SPREAD_CORNERS); do f=$(SPREAD_DIR)/sim_$$c/spec/model/$$c/params.txt; \
	  test -s $$f || signoff sim signoff/gwafir.toml model --corner $$c --out $(SPREAD_DIR)/sim_$$c > $(SPREAD_DIR)/sim_$$c.log 2>&1; \
	  test -s $$f || { echo "training_spread: the model bench left no params.txt at $$c (see $(SPREAD_DIR)/sim_$$c.log)"; exit 1; }; done
	bash benches/training_spread.sh --seeds $(SPREAD_SEEDS) --out $(SPREAD_DIR) $(foreach c,$(SPREAD_CORNERS),$(SPREAD_DIR)/sim_$(c)/spec/model/$(c)/params.txt)
