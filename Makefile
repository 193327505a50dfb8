# kosmorad: sizing, layout and sign-off of the kr_miller, kr_base and kr_ppass bit cells

PYTHON_BASE ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CONFIG := signoff/miller.toml
CELLS := kr_miller kr_miller_4x4 kr_miller_8x8 kr_miller_16x16

# bit cell of the sizing commands, and every bit cell that make build draws
CELL ?= kr_miller
SIZED := kr_miller kr_base kr_ppass
BASE_CONFIG := signoff/base.toml
BASE_CELLS := kr_base
PPASS_CONFIG := signoff/ppass.toml
PPASS_CELLS := kr_ppass

# run a kosmorad command once for each bit cell
each = for cell in $(SIZED); do $(PYTHON) -m kosmorad $(1) --cell $$cell || exit 1; done

.PHONY: setup size predict mc agree signoff-base signoff-ppass wiring step-check flip-rows benchmark firstcut netlist layout benches narrow-pulldown contest hold-schematic \
	views verilog datasheet datasheet-check crossings build extract kit-rules signoff test clean

# install the package and its test tools into a local venv
setup: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# main job: size CELL from the first cut, write its design point, rebuild its views
size: $(STAMP)
	$(PYTHON) -m kosmorad size --cell $(CELL)

# predicted figures of CELL's committed design point, again, a few minutes
predict: $(STAMP)
	$(PYTHON) -m kosmorad predict --cell $(CELL)

# read-margin Monte Carlo of CELL's committed design point, SAMPLES a corner
mc: $(STAMP)
	$(PYTHON) -m kosmorad mc --cell $(CELL) $(if $(SAMPLES),--samples $(SAMPLES))

# predicted figures of every bit cell against its last signoff run
agree: $(STAMP)
	$(call each,agree)

# wiring of CELL's evaluation netlist from the last extraction
wiring: extract
	$(PYTHON) -m kosmorad wiring --cell $(CELL)

# every array bench at its own largest step against a run at 10 ps, once, about 20 min
step-check: extract
	$(PYTHON) -m kosmorad step-check

# row count at which an opposite bit line flips a read, at every corner and temperature, into doc/flip_rows.md
flip-rows: extract
	$(PYTHON) -m kosmorad flip-rows

# sizing decks against one deck a bench, into doc/benchmark.md
benchmark: $(STAMP)
	$(PYTHON) -m kosmorad benchmark

firstcut: $(STAMP)
	$(PYTHON) -m kosmorad firstcut

netlist: $(STAMP)
	$(call each,netlist)

layout: $(STAMP)
	$(call each,layout)

benches: $(STAMP)
	$(call each,benches)

# hold row on the schematic, which stands in where sign-off cannot extract a shorted cell
hold-schematic: $(STAMP)
	$(PYTHON) -m kosmorad schematic-row hold_snm

# pull-down width for CELL's narrow_pulldown fault, a search of a few minutes
narrow-pulldown: $(STAMP)
	$(PYTHON) -m kosmorad narrow-pulldown --cell $(CELL)

# read and write margins of kr_ppass and its pass-gate and pull-down neighbours, into doc/ppass_contest.md
contest: $(STAMP)
	$(PYTHON) -m kosmorad contest --cell kr_ppass $(if $(WORKERS),--workers $(WORKERS))

# symbols, test schematics and LEFs into build/, from the schematics and the layouts
views: netlist layout
	$(call each,views)

# pattern bench replayed on the behavioural model of kr_miller_8x8
verilog: $(STAMP)
	$(PYTHON) -m kosmorad verilog

# datasheet and its plots into doc/, from the last signoff run
datasheet: $(STAMP)
	$(PYTHON) -m kosmorad datasheet

# datasheet again into build/datasheet, held to the committed one
datasheet-check: $(STAMP)
	$(PYTHON) -m kosmorad datasheet --out build/datasheet --against doc/datasheet.md

# CELL's crossings study outside CI, into build/crossings and doc/crossings.md
crossings: build extract
	$(PYTHON) -m kosmorad crossings --cell $(CELL) $(if $(WORKERS),--workers $(WORKERS))

# every view that sign-off reads, from the committed design point
build: netlist layout benches views

# the extracted netlist that the bench tests characterise, as signoff writes it
extract: netlist layout
	signoff extract $(CONFIG) $(CELLS)
	signoff extract $(BASE_CONFIG) $(BASE_CELLS)
	signoff extract $(PPASS_CONFIG) $(PPASS_CELLS)

# kit rules that neither DRC deck holds and the kit's full deck, on every built layout, with the open rows of signoff/pending
kit-rules: $(STAMP)
	$(PYTHON) -m kosmorad.layout.kitrules $(CELLS:%=build/gds/%.gds) $(BASE_CELLS:%=build/gds/%.gds) $(PPASS_CELLS:%=build/gds/%.gds)

# extract too, because the reduced bench refuses an extraction older than its layout
signoff: build extract
	signoff run $(CONFIG)

# kr_base's sign-off, which CI runs after kr_miller's
signoff-base: build extract
	signoff run $(BASE_CONFIG)

# kr_ppass's sign-off, which CI runs after kr_base's
signoff-ppass: build extract
	signoff run $(PPASS_CONFIG)

test: $(STAMP) extract
	$(PYTHON) -m pytest -q --durations=10

clean:
	rm -rf build
