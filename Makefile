# gwafir: build, test and sign off.
#   make               build the measurement programs (and, as they land, the model and the logic)
#   make test          the measurement programs' own tests
#   make lane CORNER=tt   the transistor lane at one corner (signoff sim; prints every lane figure)
#   make bench B=NAME CORNER=tt   any bench of signoff/gwafir.toml at one corner
#   make check         test, then `signoff run` on each configuration in signoff/, then the pending list
#   make cells         regenerate the generated cells (ladder, clk_dly, mult) from cells/gen/*.cpp
#   make plots         the committed PNG plots (gnuplot), from a channel run
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tools test lane bench check signoff plots clean cells gencheck
all: tools

tools:
	$(MAKE) -C tools

test: tools
	$(MAKE) -C tools test

cells:
	$(MAKE) -C cells/gen cells

gencheck:
	$(MAKE) -C cells/gen check

lane: tools
	signoff sim signoff/gwafir.toml lane --corner $(CORNER)

bench: tools
	signoff sim signoff/gwafir.toml $(B) --corner $(CORNER)

signoff: tools
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test signoff
	@echo "== signoff/pending (open items, printed on every run)"; cat signoff/pending

# the plots are made from runs: the channel bench's and the lane bench's run folders
CHANNEL_RUN ?= build/signoff/plots/spec/channel/tt
LANE_RUN ?= build/signoff/gwafir.sim.lane/spec/lane/tt
plots:
	gnuplot -e "datafile='$(CHANNEL_RUN)/channel_s21.txt'" docs/plots/channel_loss.gp
	gnuplot -e "datafile='$(LANE_RUN)/lane.wave'; runname='lane bench, tt, schematic'" docs/plots/eye.gp

clean:
	rm -rf build
