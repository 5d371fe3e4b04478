PYTHON ?= python3
CONFIG := signoff/litos.toml
CORNER ?= tt
PYTHON_EXE ?= /opt/eda/bin/python3
CROSSING_CORNERS := ss_hot,ff_cold,tt_wcs,tt_bcs

.PHONY: all size bench sweep cal check crossings gds layout layout-plot clean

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

# the drawn core: script, own rule checks, then the kit's DRC, extraction and LVS
gds:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/litos_amp.py build/gds

layout: gds
	$(PYTHON) -m litos.layout_rules build/gds/litos_erramp.gds build/gds/litos_trimdac.gds build/gds/litos_upshift.gds
	signoff run signoff/litos_amp.toml --only drc,lvs,pex

layout-plot: gds
	$(PYTHON_EXE) layout/plot.py build/gds doc/plots/litos_amp_layout.png

clean:
	rm -rf build

include mk/logic.mk
