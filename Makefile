PYTHON ?= python3
CONFIG := signoff/litos.toml
CORNER ?= tt
CROSSING_CORNERS := ss_hot,ff_cold,tt_wcs,tt_bcs

.PHONY: all size bench sweep cal check crossings clean

all: logic

size:
	$(PYTHON) -m litos.size --vout 1.2 --iload 20m --cload 1u

bench: logic
	@test -n "$(B)" || { echo "usage: make bench B=loop CORNER=ss_cold"; exit 2; }
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

sweep: logic
	@test -n "$(P)" || { echo "usage: make sweep P=rz"; exit 2; }
	$(PYTHON) -m litos.sweep $(P)

cal: logic
	signoff sim $(CONFIG) startup --corner $(CORNER) --at iload=1e-3

check: logic
	$(PYTHON) -m pytest -q tests

# the block decks, then loop and startup, at the crossings of the specification's ranges
crossings: logic
	status=0; \
	$(PYTHON) -m litos.crossings || status=1; \
	signoff sim benches/crossings.toml loop startup --corner $(CROSSING_CORNERS) --out build/crossings || status=1; \
	exit $$status

clean:
	rm -rf build

include mk/logic.mk
