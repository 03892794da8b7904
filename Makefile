PYTHON ?= python3
VENV := .venv
KLASIZE := $(VENV)/bin/klasize
PYTEST := $(VENV)/bin/pytest
KLAYOUT ?= klayout
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

BLOCKS := opamp

.PHONY: all install netlists benches layouts signoff test size size-hand tables budget check-model bench-sizer clean

all: install netlists benches layouts signoff

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

netlists: install $(foreach block,$(BLOCKS),cells/$(block).spice)

cells/%.spice: designs/%.toml $(wildcard klasize/*.py klasize/blocks/*.py) | install
	$(KLASIZE) netlist $*

benches: install
	$(foreach block,$(BLOCKS),$(KLASIZE) benches $(block) &&) true

layouts: $(foreach block,$(BLOCKS),build/gds/$(block).gds)

build/gds/%.gds: designs/%.toml layout/%.py layout/common.py
	mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/$*.py -rd design=designs/$*.toml -rd out=$@

.PHONY: rules
rules: install layouts
	$(KLASIZE) rules $(foreach block,$(BLOCKS),build/gds/$(block).gds)

signoff: netlists benches layouts
	$(foreach block,$(BLOCKS),signoff run signoff/$(block).toml &&) true

test: install
	$(PYTEST) -q

tables: install
	$(KLASIZE) tables

size-hand: install
	$(KLASIZE) size opamp --hand

# the committed sizes come from this run; the journal in build/size/opamp/ lets it resume
size: install
	$(KLASIZE) size opamp --trials 400 --batch 16 --seed 1

check-model: install
	$(KLASIZE) check-model opamp

bench-sizer: install
	$(KLASIZE) bench-sizer opamp

budget: install
	$(KLASIZE) budget opamp

# offset model against 500 mismatch samples on the extracted netlist, five seeded decks of 100
.PHONY: mc500
mc500: install cells/opamp.spice build/gds/opamp.gds
	signoff extract signoff/opamp.toml
	$(KLASIZE) mc opamp --samples 500 --seed 1 --netlist build/extracted/opamp.spice --work build/mc500

.PHONY: picture
picture: doc/opamp_layout.png

doc/opamp_layout.png: build/gds/opamp.gds layout/snapshot.py
	$(KLAYOUT) -zz -r layout/snapshot.py -rd gds=build/gds/opamp.gds -rd out=$@

# weak and strong inversion beta multipliers at the 27 points of the reference's iout row
.PHONY: study-biasgen
study-biasgen: install
	$(KLASIZE) study biasgen --work build/study-biasgen

clean:
	rm -rf build spec
