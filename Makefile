CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps test pytest signoff vco plots clean

all: vco

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the VCO at the typical corner
vco: deps
	signoff sim signoff/vco.toml vco isf --corner tt --samples 0 --out build/vco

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

plots:
	python3 doc/plots.py

clean:
	rm -rf build
