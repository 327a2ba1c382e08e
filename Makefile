# Clerva SG13G2 cell library

CELLS := nand3_sym_1 nor3_sym_1
CELL ?= $(CELLS)
TYPICAL := typ_1p20V_25C

PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
TIMER ?=
CONFIG := signoff/clerva.toml

export PDK_ROOT ?= /opt/pdk
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all venv gds lef extract ratio widths views test clean

all: views widths extract

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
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

widths: ratio
	$(PYTHON) -m benches.ratio.widths --ratio build/ratio/$(TYPICAL).json

# committed views
views: lef
	for cell in $(CELL); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

# tests and sign-off
test: venv lef ratio extract
	@echo "== pytest"
	$(TIMER) $(PYTHON) -m pytest tests -q
	@echo "== signoff run"
	$(TIMER) $(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
