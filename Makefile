# Clerva SG13G2 cell library

GATES := nand3_sym_1 nor3_sym_1
LATCHES := dice_latch_1
CELLS := $(GATES) $(LATCHES)
CELL ?= $(CELLS)
LCLAYOUT_CELLS := nand3_sym_1 nor3_sym_1
TYPICAL := typ_1p20V_25C
SLOW := slow_1p08V_125C
RATIOS := build/ratio/$(TYPICAL).json,build/ratio/$(SLOW).json

PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
LCVENV := .venv-lclayout
LCPYTHON := $(LCVENV)/bin/python
SIGNOFF ?= signoff
TIMER ?=
CONFIG := signoff/clerva.toml
KIT := ihp-sg13g2/libs.ref/sg13g2_stdcell

export PDK_ROOT ?= /opt/pdk
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all venv lclayout-env gds lef extract ratio widths lib verilog kitref datasheet views decks template-deck sizing-deck sizing-example hardening-deck deck-bench lclayout-rules lclayout lclayout-test study reports test clean

all: views widths extract lib verilog decks

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# lclayout needs klayout 0.29, so it has an environment of its own
lclayout-env: $(LCVENV)/installed

$(LCVENV)/installed: lctech/requirements.txt
	$(PYTHON3) -m venv $(LCVENV)
	$(LCPYTHON) -m pip install --quiet --disable-pip-version-check -r lctech/requirements.txt
	touch $@

# layout
gds: venv
	$(PYTHON) -m layout.make $(CELL) --out build/gds

lef: gds
	@mkdir -p build/lef
	for cell in $(CELL); do \
	  $(PYTHON) -m layout.lef --gds build/gds/$$cell.gds --cell $$cell \
	    --cdl cells/$$cell/$$cell.cdl --out build/lef/$$cell.lef || exit 1; \
	done

extract: gds
	$(SIGNOFF) extract $(CONFIG) $(CELL)

# device fits
ratio: venv
	$(PYTHON) -m benches.ratio.fit --out build/ratio

# one fit writes every corner's file
build/ratio/$(TYPICAL).json: | venv
	$(PYTHON) -m benches.ratio.fit --out build/ratio

widths: ratio
	$(PYTHON) -m benches.ratio.widths --ratio build/ratio/$(TYPICAL).json

# Liberty of every corner from the extracted netlists, and Verilog delays from the typical one.
# The kit's 7 x 7 grid gains the index points that the between-point checks need (README, Characterisation).
GRID := --slews 0.0576,0.2517,0.4851,1.885 --loads 0.0038,0.0066,0.0122
KITREF_CELLS := sg13g2_nand3_1 sg13g2_nor3_1

lib: build/lib/clerva_$(TYPICAL).lib

build/lib/clerva_$(TYPICAL).lib: Makefile $(wildcard char/*.py layout/*.py) signoff/clerva.limits.toml \
		$(foreach cell,$(GATES),cells/$(cell)/char.toml cells/$(cell)/$(cell).py cells/$(cell)/$(cell).cdl) | venv
	$(MAKE) lef extract CELL="$(GATES)"
	$(TIMER) $(PYTHON) -m char $(GATES) $(GRID) --out build/lib --runs build/char

verilog: lib
	for cell in $(GATES); do \
	  $(PYTHON) -m char.verilog --liberty build/lib/clerva_$(TYPICAL).lib --cell $$cell \
	    --verilog cells/$$cell/$$cell.v --out build/verilog/$$cell.v --slew-index 2 --load-index 4 || exit 1; \
	done

# the kit counterparts through the same characteriser, judged by signoff/kitref.toml
kitref: build/kitref/kitref_$(TYPICAL).lib

build/kitref/kitref_$(TYPICAL).lib: Makefile $(wildcard char/*.py char/kitref/*.toml) signoff/clerva.limits.toml | venv
	$(SIGNOFF) extract $(CONFIG) $(KITREF_CELLS)
	$(TIMER) $(PYTHON) -m char $(KITREF_CELLS) $(GRID) --description 'char/kitref/{cell}.toml' \
	  --lef '$(PDK_ROOT)/$(KIT)/lef/sg13g2_stdcell.lef' --library 'kitref_{corner}' --out build/kitref --runs build/char

# one-page datasheets against the kit counterpart named in each cell's policy
datasheet: lib kitref gds sizing-deck
	for cell in $(GATES); do \
	  counterpart=$$(sed -n 's/^counterpart *= *"\(.*\)"/\1/p' cells/$$cell/policy.toml); \
	  $(PYTHON) -m char.datasheet $$cell --counterpart $$counterpart --liberty 'build/lib/clerva_{corner}.lib' \
	    --out build/datasheet || exit 1; \
	done

# lclayout technology file
lclayout-rules: build/lclayout_rules/lclayout_rules.md

build/lclayout_rules/lclayout_rules.md: lctech/rules.py lctech/confirm_rules.py decks/rules/sg13g2_row.toml | venv
	$(PYTHON) -m lctech.confirm_rules --out build/lclayout_rules --report build/lclayout_rules/lclayout_rules.md

lclayout: build/lclayout/lclayout.md

build/lclayout/lclayout.md: lctech/rules.py lctech/sg13g2_tech.py lctech/finish.py lctech/trial.py \
		$(foreach cell,$(LCLAYOUT_CELLS),cells/$(cell)/$(cell).cdl cells/$(cell)/$(cell).py) \
		signoff/lclayout.toml decks/template.py decks/common.py decks/rules/sg13g2_row.toml | venv lclayout-env
	$(MAKE) gds CELL="$(LCLAYOUT_CELLS)"
	$(PYTHON) -m lctech.trial $(LCLAYOUT_CELLS) --out build/lclayout --report build/lclayout/lclayout.md

# checking decks; the kit's paths stay as $PDK_ROOT in the reports
decks: template-deck sizing-deck sizing-example hardening-deck

template-deck: gds
	for cell in $(CELL); do \
	  $(PYTHON) -m decks.template --gds build/gds/$$cell.gds --cells $$cell --lef cells/$$cell/$$cell.lef \
	    --netlist cells/$$cell/$$cell.cdl --out build/decks/template/$$cell || exit 1; \
	done
	$(PYTHON) -m decks.template --gds '$$PDK_ROOT/$(KIT)/gds/sg13g2_stdcell.gds' \
	  --lef '$$PDK_ROOT/$(KIT)/lef/sg13g2_stdcell.lef' --netlist '$$PDK_ROOT/$(KIT)/cdl/sg13g2_stdcell.cdl' \
	  --out build/decks/template/sg13g2_stdcell; test $$? -le 1

# sizing on our schematics and extracted netlists, then on the kit's CDL
sizing-deck: extract build/ratio/$(TYPICAL).json
	for cell in $(filter $(GATES),$(CELL)); do \
	  $(PYTHON) -m decks.sizing --netlist cells/$$cell/$$cell.cdl --cells $$cell --ratio $(RATIOS) \
	    --policy cells/$$cell/policy.toml --out build/decks/sizing/$$cell || exit 1; \
	  $(PYTHON) -m decks.sizing --netlist build/extracted/$$cell.spice --cells $$cell --ratio $(RATIOS) \
	    --policy cells/$$cell/policy.toml --out build/decks/sizing/$$cell-extracted || exit 1; \
	done
	$(PYTHON) -m decks.sizing --netlist '$$PDK_ROOT/$(KIT)/cdl/sg13g2_stdcell.cdl' --ratio $(RATIOS) \
	  --out build/decks/sizing/sg13g2_stdcell; test $$? -le 1

# worked example of the notes through the sizing calculator
sizing-example: venv
	$(PYTHON) -m decks.sizing_example --out build/decks/sizing_example/sizing_worked_example.md

# storage loops and DICE rings of the kit's cells, with roles from its typical Liberty
hardening-deck: gds
	$(TIMER) $(PYTHON) -m decks.hardening --netlist '$$PDK_ROOT/$(KIT)/cdl/sg13g2_stdcell.cdl' \
	  --liberty '$$PDK_ROOT/$(KIT)/lib/sg13g2_stdcell_$(TYPICAL).lib' \
	  --gds '$$PDK_ROOT/$(KIT)/gds/sg13g2_stdcell.gds' \
	  --out build/decks/hardening/sg13g2_stdcell; test $$? -le 1
	for cell in $(LATCHES); do \
	  $(TIMER) $(PYTHON) -m decks.hardening --netlist cells/$$cell/$$cell.cdl --controls CLK \
	    --gds build/gds/$$cell.gds --cells $$cell --out build/decks/hardening/$$cell || exit 1; \
	done

# deck against the kit's DRC on the same GDS, timed one after the other
deck-bench: venv
	$(PYTHON) -m benches.deck_speed --out build/deck_bench

# tests that import lclayout; a missing environment is a failure
lclayout-test:
	@test -x $(LCPYTHON) || { echo "lclayout-test: $(LCPYTHON) is missing, run make lclayout-env"; exit 1; }
	PYTHONPATH=$(CURDIR) $(TIMER) $(LCPYTHON) -m pytest tests/lclayout -q

# study tables from the gate benches and the sizing deck's JSON
STUDY_CELLS := nand3_sym_1 nor3_sym_1
STUDY_BENCHES := $(addprefix risefall_,$(STUDY_CELLS)) $(addprefix vth_,$(STUDY_CELLS))
# signoff names the run folder after the benches joined by +, cut at 80 characters
STUDY_RUN := build/signoff/clerva.sim.$(shell echo $(STUDY_BENCHES) | tr ' ' + | cut -c1-80)

# a missed binding row makes signoff sim exit 1, and the tables list it as a miss
study: sizing-deck
	$(TIMER) $(SIGNOFF) sim $(CONFIG) $(STUDY_BENCHES); test $$? -le 1
	$(PYTHON) -m benches.study.tables --values $(STUDY_RUN)/spec/values.csv --sizing build/decks/sizing \
	  --config $(CONFIG) --out build/study

# committed reports, copied from the build by hand and never by the build or CI
REPORTS := \
  build/study/thresholds.md:reports/study/thresholds.md \
  build/study/risefall.md:reports/study/risefall.md \
  build/decks/template/sg13g2_stdcell/template.md:reports/decks/template_sg13g2_stdcell.md \
  build/decks/sizing/sg13g2_stdcell/sizing.md:reports/decks/sizing_sg13g2_stdcell.md \
  build/decks/sizing_example/sizing_worked_example.md:reports/decks/sizing_worked_example.md \
  build/decks/hardening/sg13g2_stdcell/hardening.md:reports/decks/hardening_sg13g2_stdcell.md \
  build/decks/hardening/dice_latch_1/hardening.md:reports/decks/hardening_dice_latch_1.md \
  build/lclayout_rules/lclayout_rules.md:reports/lclayout_rules.md \
  build/lclayout/lclayout.md:reports/lclayout.md

reports:
	@for pair in $(REPORTS); do \
	  test -f $${pair%%:*} || { echo "reports: $${pair%%:*} is missing, run make decks study lclayout-rules lclayout"; exit 1; }; \
	done
	@mkdir -p reports/study reports/decks
	@for pair in $(REPORTS); do echo "cp $${pair%%:*} $${pair#*:}"; cp $${pair%%:*} $${pair#*:}; done

# committed views
views: lef verilog datasheet
	for cell in $(CELL); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	for cell in $(GATES); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	for cell in $(GATES); do cp build/datasheet/$$cell/datasheet.md build/datasheet/$$cell/$$cell.png cells/$$cell/; done
	@mkdir -p lib
	cp build/lib/clerva_*.lib lib/

# tests and sign-off
test: venv lclayout-env lef ratio extract lib verilog kitref datasheet lclayout-rules lclayout study
	@echo "== pytest"
	$(TIMER) $(PYTHON) -m pytest tests -q --ignore=tests/lclayout
	@echo "== pytest in $(LCVENV)"
	$(MAKE) lclayout-test
	@echo "== signoff run"
	$(TIMER) $(SIGNOFF) run $(CONFIG)
	@echo "== signoff run, kit counterparts"
	$(TIMER) $(SIGNOFF) run signoff/kitref.toml

clean:
	rm -rf build
