# gwafir: build, test and sign off.
#   make               build the measurement programs (and, as they land, the model and the logic)
#   make test          the measurement programs' own tests
#   make lane CORNER=tt   the transistor lane at one corner (signoff sim; prints every lane figure)
#   make bench B=NAME CORNER=tt   any bench of signoff/gwafir.toml at one corner
#   make check         test, then `signoff run` on each configuration in signoff/, then the pending list
#   make cells         regenerate the generated cells (ladder, clk_dly, mult) from cells/gen/*.cpp
#   make channel       the channel model's bench (S21, FEXT, Rdc, pulse response) in build/channel
#   make plots         the committed PNG plots in doc/ (gnuplot scripts in doc/plots/), from a channel
#                      run and a lane run
#   make crossed       each block's bench at the crossed corners, recorded in doc/crossed.md (outside CI)
#   make sweep         summer, mult and lane at sf, fs, ss cold and ff hot, and the CR slip (DR9),
#                      recorded in doc/sweep.md (outside CI; LANE=0 leaves the lane out)
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tools test lane bench check signoff plots clean cells gencheck channel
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
.PHONY: crossed sweep
crossed: tools
	bash benches/crossed.sh

LANE ?= 1
sweep: tools
	LANE=$(LANE) bash benches/sweep.sh

clean:
	rm -rf build
