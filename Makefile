PYTHON ?= python3
VENV := .venv
KLASIZE := $(VENV)/bin/klasize
PYTEST := $(VENV)/bin/pytest
KLAYOUT ?= klayout
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

BLOCKS := opamp biasgen opamp_fc
OP_AMPS := opamp opamp_fc
# built from opamp and biasgen, with no design file of its own
COMBINED := opamp_biased

.PHONY: all install netlists benches layouts signoff test size size-hand tables budget check-model bench-sizer clean

all: install netlists benches layouts signoff

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

netlists: install $(foreach block,$(BLOCKS) $(COMBINED),cells/$(block).spice)

cells/%.spice: designs/%.toml $(wildcard klasize/*.py klasize/blocks/*.py) | install
	$(KLASIZE) netlist $*

cells/opamp_biased.spice: cells/opamp.spice cells/biasgen.spice $(wildcard klasize/*.py klasize/blocks/*.py) | install
	$(KLASIZE) netlist opamp_biased

benches: install
	$(foreach block,$(BLOCKS) $(COMBINED),$(KLASIZE) benches $(block) &&) true

layouts: $(foreach block,$(BLOCKS) $(COMBINED),build/gds/$(block).gds)

# the kit's PCell library writes its modules to fixed names in the temporary folder, so two KLayout
# runs at once (the faults check builds copies side by side) each get a folder of their own
build/gds/%.gds: designs/%.toml layout/%.py layout/common.py
	mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -zz -r layout/$*.py -rd design=designs/$*.toml -rd out=$@

build/gds/opamp_biased.gds: cells/opamp_biased.spice build/gds/opamp.gds build/gds/biasgen.gds layout/opamp_biased.py layout/common.py
	mkdir -p build/gds build/tmp/opamp_biased
	TMPDIR=$(CURDIR)/build/tmp/opamp_biased $(KLAYOUT) -zz -r layout/opamp_biased.py -rd design=cells/opamp_biased.spice -rd out=$@

.PHONY: rules
rules: install layouts
	$(KLASIZE) rules $(foreach block,$(BLOCKS),build/gds/$(block).gds)

.PHONY: lefs
lefs: install layouts
	$(foreach block,$(BLOCKS) $(COMBINED),$(KLASIZE) lef $(block) &&) true

signoff: netlists benches layouts lefs
	$(foreach block,$(BLOCKS) $(COMBINED),signoff run signoff/$(block).toml &&) true

test: install
	$(PYTEST) -q

tables: install
	$(KLASIZE) tables

size-hand: install
	$(KLASIZE) size opamp --hand

# the model-led search with its convergence run at seed 2; the journal in build/size/opamp/ lets it resume,
# and --storage with a database URL shares the study with other processes
size: install
	$(KLASIZE) size opamp --trials 800 --batch 16 --seed 1

.PHONY: size-fc size-hand-fc
size-hand-fc: install
	$(KLASIZE) size opamp_fc --hand

size-fc: install
	$(KLASIZE) size opamp_fc --trials 800 --batch 16 --seed 1

# a journal left in the work folder by other settings must be removed first
.PHONY: size-biasgen
size-biasgen: install
	$(KLASIZE) size biasgen --trials 400 --batch 16 --seed 1

.PHONY: mismatch-biasgen
mismatch-biasgen: install layouts
	signoff extract signoff/biasgen.toml --out build/extract/biasgen
	$(KLASIZE) mismatch biasgen --samples 200 --seed 1 --netlist build/extracted/biasgen.spice

check-model: install
	$(KLASIZE) check-model opamp

# needs designs/opamp_fc.toml beside the hand point; a missing one fails the check
.PHONY: check-model-fc
check-model-fc: install
	$(KLASIZE) check-model opamp_fc

bench-sizer: install
	$(KLASIZE) bench-sizer opamp

# both searches at two seeds, least area after 100 to 800 simulated candidates; the studies resume
.PHONY: bench-search
bench-search: install
	$(KLASIZE) bench-search opamp

# every bench of both blocks on the flat models against the kit's subcircuits; rewrites klasize/flat_proof.toml
.PHONY: prove-flat
prove-flat: install
	$(KLASIZE) prove-flat

budget: install
	$(KLASIZE) budget opamp

# offset model against 500 mismatch samples on the extracted netlist, five seeded decks of 100 for each op-amp
.PHONY: mc500
mc500: install $(foreach block,$(OP_AMPS),cells/$(block).spice build/gds/$(block).gds)
	$(foreach block,$(OP_AMPS),signoff extract signoff/$(block).toml --out build/extract/$(block) && \
	  $(KLASIZE) mc $(block) --samples 500 --seed 1 --netlist build/extracted/$(block).spice --work build/mc500/$(block) &&) true

.PHONY: picture
picture: doc/opamp_layout.png doc/biasgen_layout.png doc/opamp_biased_layout.png doc/opamp_fc_layout.png

doc/opamp_layout.png: build/gds/opamp.gds layout/snapshot.py
	$(KLAYOUT) -zz -r layout/snapshot.py -rd gds=build/gds/opamp.gds -rd out=$@

doc/biasgen_layout.png: build/gds/biasgen.gds layout/snapshot.py
	$(KLAYOUT) -zz -r layout/snapshot.py -rd gds=build/gds/biasgen.gds -rd out=$@

doc/opamp_biased_layout.png: build/gds/opamp_biased.gds layout/snapshot.py
	$(KLAYOUT) -zz -r layout/snapshot.py -rd gds=build/gds/opamp_biased.gds -rd out=$@

doc/opamp_fc_layout.png: build/gds/opamp_fc.gds layout/snapshot.py
	$(KLAYOUT) -zz -r layout/snapshot.py -rd gds=build/gds/opamp_fc.gds -rd out=$@

# weak and strong inversion beta multipliers at the 27 points of the reference's iout row
.PHONY: study-biasgen
study-biasgen: install
	$(KLASIZE) study biasgen --work build/study-biasgen

# reads the figures of the last sign-off run, so run signoff on the same layout first; the parameter
# files in va/ must hold the fresh fit, and `klasize va BLOCK --update` rewrites those that do not
.PHONY: va
va: install $(foreach block,$(OP_AMPS),build/gds/$(block).gds)
	$(foreach block,$(OP_AMPS),$(KLASIZE) va $(block) &&) true

# reads each block's last sign-off run, so run signoff first; the op-amp's plots simulate the extracted netlist,
# and the combined block's sheet has no plots
.PHONY: datasheets
datasheets: install
	$(foreach block,$(BLOCKS),signoff extract signoff/$(block).toml --out build/extract/$(block) && $(KLASIZE) datasheet $(block) &&) true
	$(foreach block,$(COMBINED),$(KLASIZE) datasheet $(block) &&) true

clean:
	rm -rf build spec
