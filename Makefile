# gwafir: build, test and sign off.
#   make               build the measurement programs (and, as they land, the model and the logic)
#   make test          the measurement programs' own tests
#   make lane CORNER=tt   the transistor lane at one corner (signoff sim; prints every lane figure)
#   make bench B=NAME CORNER=tt   any bench of signoff/gwafir.toml at one corner
#   make check         test, then `signoff run` on each configuration in signoff/, then the pending list
#   make plots         the committed PNG plots (gnuplot), from a channel run
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tools test lane bench check signoff plots clean
all: tools

tools:
	$(MAKE) -C tools

test: tools
	$(MAKE) -C tools test

lane: tools
	signoff sim signoff/gwafir.toml lane --corner $(CORNER)

bench: tools
	signoff sim signoff/gwafir.toml $(B) --corner $(CORNER)

signoff: tools
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test signoff
	@echo "== signoff/pending (open items, printed on every run)"; cat signoff/pending

plots:
	gnuplot docs/plots/channel_loss.gp

clean:
	rm -rf build
