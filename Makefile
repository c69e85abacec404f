# Every figure comes from `signoff` running the benches of signoff/olas.toml;
# only a last line of SIGNOFF PASS is signed off.

CORNER ?= tt
CORNERS := tt ss ff
CONFIG  := signoff/olas.toml
SIGNOFF ?= signoff

.PHONY: help loop vco model blocks logic startup test layout extract datasheet check-corner

help:
	@echo "make loop CORNER=tt     whole transistor loop from the logic's preset, 0.25 rad at CLOSE, until the model is within 1 ps (hours)"
	@echo "make vco CORNER=ss      VCO per bank code, Kvco, amplitude, stress, drift; 1 MHz phase noise estimate"
	@echo "make model CORNER=ff    model fitted to the corner's block benches: bandwidth, peaking, jitter, lock time"
	@echo "make blocks CORNER=tt   block decks (bias, divider, pfd_cp, outbuf, loop_behav)"
	@echo "make logic              control logic bench (cocotb, Icarus) and reset test"
	@echo "make startup            whole PLL from reset through the band search, 13 points (hours)"
	@echo "make test               the whole sign-off, as CI runs it"
	@echo "corners: $(CORNERS)"

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)': the corners are $(CORNERS)" >&2; exit 2;; esac

# WHOLE TRANSISTOR LOOP
# From the landing code and the hold driver's vctrl, closed as the logic's
# CLOSE does, for as many cycles as the model needs to come within 1 ps.
# Progress lines go to build/signoff/olas.sim.loop_full/spec/loop_full/<corner>/command.log.
loop: check-corner
	$(SIGNOFF) sim $(CONFIG) loop_full --corner $(CORNER)

vco: check-corner
	$(SIGNOFF) sim $(CONFIG) vco --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) pn --corner $(CORNER)

model: check-corner
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

blocks: check-corner
	@for b in bias divider pfd_cp outbuf loop_behav; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $(CORNER) || exit 1; done

logic:
	$(SIGNOFF) sim $(CONFIG) logic

# START-UP FROM RESET
# The whole transistor PLL from every enable low through the band search, at
# the corners and both supply ends at -40 C, judged on its own rows; not in
# CI. One point: signoff sim benches/startup.toml startup --corner ff
startup:
	$(SIGNOFF) run benches/startup.toml

# SIGN-OFF
# exit 1 on SIGNOFF FAIL, 2 on SIGNOFF ERROR; OPEN (all that failed is in
# signoff/pending) and PASS exit 0
test:
	$(SIGNOFF) lock
	$(SIGNOFF) run $(CONFIG)

# NOT BUILT YET
# each stands in signoff/pending
layout extract datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 2
