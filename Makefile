CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps test pytest signoff vco layout mimcheck crossings plots records model-sweep model-settle clean

all: vco

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# drawn core into build/gds, and its extraction as the VCO benches simulate it
layout: build/extracted/core_sim.spice

build/gds/core.gds: $(wildcard layout/*.tcl)
	rm -f $@
	$(MAGIC) layout/core.tcl </dev/null
	test -s $@

build/extracted/core_sim.spice: build/gds/core.gds layout/netlist.py
	rm -f build/extracted/core.spice $@
	signoff extract signoff/core.toml core
	python3 layout/netlist.py build/extracted/core.spice $@

# one 35 um MIM, extracted against its kit model at the three cap corners (seconds)
mimcheck:
	python3 layout/mimcheck.py

# main job: the VCO at the typical corner
vco: deps layout
	@echo "vco: frequency, amplitude, swing, current and duty at code 100, vtune = vdd/2 (under a minute)"
	signoff sim signoff/vco.toml vco --corner tt --samples 0 --out build/vco/vco
	@echo "isf: band and vtune search for 2.45 GHz, ISF injection and phase noise estimate (about 6 minutes)"
	signoff sim signoff/vco.toml isf --corner tt --samples 0 --out build/vco/isf

pytest:
	python3 -m pytest -q tests

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: deps pytest mimcheck signoff

# shortest benches at the crossings outside the locked corners, not run by CI
CROSSINGS := ss_cold_lowrc,ss_hot_lowrc,ff_hot_lowv,ff_cold_highrc,ff_hot_highrc,ss_cold_highv
crossings: deps layout
	signoff sim signoff/extra/crossings.toml vco startup tune cv --corner $(CROSSINGS) --samples 0 --out build/crossings

# long records of the model, fitted by the model bench at tt, into doc/records (not run by CI)
MODEL_RUN := build/vco/model
MODEL_PARAMS := $(MODEL_RUN)/spec/model/tt/model_params.json

$(MODEL_PARAMS): build/extracted/core_sim.spice $(wildcard model/*.va model/*.py benches/*.py circuits/*.spice)
	signoff sim signoff/vco.toml model --corner tt --samples 0 --out $(MODEL_RUN)
	test -s $@

model-sweep: $(MODEL_PARAMS)
	python3 -m model.records sweep $(MODEL_PARAMS)

model-settle: $(MODEL_PARAMS)
	python3 -m model.records settle $(MODEL_PARAMS)

records: model-sweep model-settle

plots: layout
	python3 doc/plots.py
	python3 doc/layout_plot.py

clean:
	rm -rf build
