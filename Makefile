# kosmorad: sizing, layout and sign-off of the kr_miller bit cell

PYTHON_BASE ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CONFIG := signoff/miller.toml
CELLS := kr_miller

.PHONY: setup size firstcut netlist layout benches narrow-pulldown hold-schematic build extract implants signoff test clean

# install the package and its test tools into a local venv
setup: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# main job: first cut, netlist and layout, then the cell size
size: $(STAMP)
	$(PYTHON) -m kosmorad size

firstcut: $(STAMP)
	$(PYTHON) -m kosmorad firstcut

netlist: $(STAMP)
	$(PYTHON) -m kosmorad netlist

layout: $(STAMP)
	$(PYTHON) -m kosmorad layout

benches: $(STAMP)
	$(PYTHON) -m kosmorad benches

# hold row on the schematic, which stands in where sign-off cannot extract a shorted cell
hold-schematic: $(STAMP)
	$(PYTHON) -m kosmorad schematic-row hold_snm

# pull-down width for the narrow_pulldown fault, a search of a few minutes
narrow-pulldown: $(STAMP)
	$(PYTHON) -m kosmorad narrow-pulldown

# every view that sign-off reads, from the committed design point
build: netlist layout benches

# the extracted netlist that the bench tests characterise, as signoff writes it
extract: netlist layout
	signoff extract $(CONFIG) $(CELLS)

# tip implant check of every built layout, which neither DRC deck makes
implants: $(STAMP)
	@for cell in $(CELLS); do $(PYTHON) -m kosmorad.layout.implants build/gds/$$cell.gds $$cell || exit 1; done

signoff: build
	signoff run $(CONFIG)

test: $(STAMP) extract
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
