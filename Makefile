PYTHON ?= python3
CONFIG := signoff/litos.toml
CORNER ?= tt
PYTHON_EXE ?= /opt/eda/bin/python3
CROSSING_CORNERS := ff_cold,tt_wcs,tt_bcs

.PHONY: runtimes flow logic-bench model model-records range-case all size bench sweep cal check crossings gds layout layout-plot plots budget clean

all: logic model

size:
	$(PYTHON) -m litos.size --vout 1.2 --iload 20m --cload 1u

bench: logic model
	@test -n "$(B)" || { echo "usage: make bench B=loop CORNER=ss_cold"; exit 2; }
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

sweep: logic model gds
	@test -n "$(P)" || { echo "usage: make sweep P=rz"; exit 2; }
	$(PYTHON) -m litos.sweep $(P)

cal: logic model
	signoff sim $(CONFIG) startup --corner $(CORNER) --at iload=1e-3

check: logic
	$(PYTHON) -m pytest -q tests

# the block decks, then loop and startup, at the crossings of the specification's ranges
crossings: logic model
	status=0; \
	$(PYTHON) -m litos.crossings || status=1; \
	signoff sim benches/crossings.toml loop startup --corner $(CROSSING_CORNERS) --out build/crossings || status=1; \
	exit $$status

# self-checking bench and reset test of litos_cal in Icarus
logic-bench:
	$(PYTHON) -m litos.logicbench

# a planted input offset beyond the trim range, on a patched copy, schematic at tt
range-case: logic model
	rm -rf build/range-case
	mkdir -p build/range-case/build
	rsync -a --exclude build --exclude .git ./ build/range-case/
	cp -r build/cosim build/model build/range-case/build/
	cd build/range-case && patch -p1 < tests/faults/pair_halved.patch
	-cd build/range-case && signoff sim signoff/litos.toml reg --corner tt --samples 0 --schematic --out build/reg
	grep -E '^(code|offset_untrimmed_mv|offset_residual_mv|null_code_error|code_miss) ' build/range-case/build/reg/spec/reg/tt/run.log
	awk '$$1 == "code_miss" { found = 1; miss = $$3 } END { exit !(found && miss >= 2) }' build/range-case/build/reg/spec/reg/tt/run.log

# the drawn core: script, own rule checks, then the kit's DRC, extraction and LVS
gds:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/litos_amp.py build/gds

layout: gds
	$(PYTHON) -m litos.layout_rules build/gds/litos_erramp.gds build/gds/litos_trimdac.gds build/gds/litos_upshift.gds \
		build/gds/litos_downshift.gds build/gds/litos_divider.gds build/gds/litos_bias.gds
	signoff run signoff/litos_amp.toml --only drc,lvs,pex
	signoff run signoff/litos_downshift.toml --only drc,lvs,pex
	signoff run signoff/litos_divider.toml --only drc,lvs,pex
	signoff run signoff/litos_bias.toml --only drc,lvs,pex

# the datasheet's curves at tt from the loop, psrr, startup and loadstep benches
plots: logic model
	$(PYTHON) -m litos.plots --corner $(CORNER)

layout-plot: gds
	$(PYTHON_EXE) layout/plot.py build/gds doc/plots/litos_layout.png

# the model alone at tt: search over input offset in d_cosim, loop and supply rejection over load
# from the tt model bench's parameter file (RECORDS="other/model_params.sp --set itrim=..." to change)
model-records: logic model
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/modelsim
	$(PYTHON) -m litos.modelrecords $(RECORDS)

# ground current at tt and 1 mA by block and branch, from the startup bench's transient
budget: logic model
	$(PYTHON) -m litos.budget

# bench runs and CPU-minutes by corner, from a signoff out folder
OUT ?= build/signoff/litos
runtimes:
	$(PYTHON) -m litos.runtimes $(OUT)

# litos_cal through the stock OpenROAD flow, with routing violations and slack at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build

include mk/logic.mk

# behavioural model of the core, compiled for ngspice
model: build/model/litos.osdi

build/model/litos.osdi: model/litos.va
	mkdir -p build/model
	openvaf $< -o $@
