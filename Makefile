# Olas: daily use. Every figure comes from `signoff` running the project's
# benches (signoff/olas.toml); only a last line of SIGNOFF PASS is signed off.

CORNER ?= tt
CORNERS := tt ss ff
CONFIG  := signoff/olas.toml
SIGNOFF ?= signoff

.PHONY: help loop vco blocks test model layout extract datasheet check-corner

help:
	@echo "make loop CORNER=tt     whole transistor loop from a preset code and a 0.5 ns phase step"
	@echo "make vco CORNER=ss      VCO: frequency per bank code, Kvco, amplitude, current, stress"
	@echo "make blocks CORNER=tt   the block decks (bias, divider, pfd_cp, outbuf, loop_behav)"
	@echo "make test               the whole sign-off run (what CI runs)"
	@echo "corners: $(CORNERS)"

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)': the corners are $(CORNERS)" >&2; exit 2;; esac

loop: check-corner
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

vco: check-corner
	$(SIGNOFF) sim $(CONFIG) vco --corner $(CORNER)

blocks: check-corner
	@for b in bias divider pfd_cp outbuf loop_behav; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $(CORNER) || exit 1; done

# The whole sign-off: exit 1 on SIGNOFF FAIL, 2 on SIGNOFF ERROR; OPEN (all
# that failed is in signoff/pending) and PASS exit 0.
test:
	$(SIGNOFF) lock
	$(SIGNOFF) run $(CONFIG)

# Not built yet: each stands in signoff/pending.
model layout extract datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 2
