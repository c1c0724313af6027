CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps test pytest signoff vco crossings plots clean

all: vco

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the VCO at the typical corner
vco: deps
	@echo "vco: frequency, amplitude, swing, current and duty at code 100, vtune = vdd/2 (about 1 minute)"
	signoff sim signoff/vco.toml vco --corner tt --samples 0 --out build/vco/vco
	@echo "isf: band and vtune search for 2.45 GHz, ISF injection and phase noise estimate (about 10 minutes)"
	signoff sim signoff/vco.toml isf --corner tt --samples 0 --out build/vco/isf

pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: deps pytest signoff

# shortest benches at the crossings outside the locked corners, not run by CI
CROSSINGS := ss_cold_lowrc,ss_hot_lowrc,ff_hot_lowv,ff_cold_highrc,ss_cold_highv
crossings: deps
	signoff sim signoff/extra/crossings.toml vco startup cv --corner $(CROSSINGS) --samples 0 --out build/crossings

plots:
	python3 doc/plots.py

clean:
	rm -rf build
