# ----------------------------------------------------------------------------
# Makefile                 Imsep library build and checks
# ----------------------------------------------------------------------------

CELLS    := imsep_cwsp_1 imsep_cwsp_2 imsep_dly_1 imsep_rdff_1
VENV     := .venv
PYTHON   := $(VENV)/bin/python
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SITE     := CoreSite
JOBS     := $(shell nproc)
STAGE    := bash scripts/stage.sh
SUBMAKE  := $(MAKE) --no-print-directory

PINS_imsep_cwsp_1 := A:input AD:input Y:output
PINS_imsep_cwsp_2 := A:input AD:input Y:output
PINS_imsep_dly_1  := A:input X:output
PINS_imsep_rdff_1 := D:input CWS:input EQGLB:input CLK:input RESET_B:input Q:output Q_N:output
SITE_imsep_rdff_1 := imsep_dh

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef) build/lef/imsep_dh.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
DRAWING   := $(wildcard imsep/*.py imsep/layout/*.py) spec/template.toml

.PHONY: library venv gds lef extract lib verilog views decks signoff pytest test report-decks study-flexcell study-delta probe-strike probe-hold report-lib clean
.DELETE_ON_ERROR:

# ----------------------------------------------------------------------------
# Main job: every cell and its views
# ----------------------------------------------------------------------------

library: gds lef lib verilog

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml scripts/setup.sh
	bash scripts/setup.sh

gds: venv
	$(STAGE) gds $(SUBMAKE) $(GDS)

build/gds/%.gds: cells/%/layout.py $(DRAWING) $(VENV)/.installed
	@mkdir -p $(@D)
	@start=$$(date +%s.%N) && PYTHONPATH=. $(PYTHON) $< $@ && \
	    awk -v cell=$* -v start=$$start -v end=$$(date +%s.%N) \
	        'BEGIN { printf "draw %-14s %6.1f s\n", cell, end - start }'

lef: gds
	$(STAGE) lef $(SUBMAKE) $(LEF)

build/lef/imsep_dh.lef: imsep/layout/site.py imsep/layout/canvas.py imsep/template.py spec/template.toml $(VENV)/.installed
	@mkdir -p $(@D)
	PYTHONPATH=. $(PYTHON) imsep/layout/site.py $@

build/lef/%.lef: build/gds/%.gds imsep/layout/lef.tcl
	@mkdir -p $(@D)
	CELL=$* GDS=$< LEF=$@ SITE=$(or $(SITE_$*),$(SITE)) PINS="$(PINS_$*)" \
	    magic -dnull -noconsole -rcfile $(MAGICRC) imsep/layout/lef.tcl > build/lef/$*.out 2>&1 || \
	    { cat build/lef/$*.out; exit 1; }
	test -s $@

extract: gds
	$(STAGE) extract signoff extract -j $(JOBS) signoff/imsep.toml

lib: extract lef
	$(STAGE) lib $(PYTHON) -m imsep.characterise --jobs $(JOBS)

verilog: lib
	$(STAGE) verilog $(PYTHON) -m imsep.verilog

# Committed views from the build, after a change that moves them
views:
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# The layout tests read build/gds, so each cell is drawn once before them
pytest: gds
	$(STAGE) pytest $(PYTHON) -m pytest -q

signoff: library
	$(STAGE) signoff signoff run signoff/imsep.toml

# Hardening decks by hand, markers and summaries in build/decks
decks: gds
	$(PYTHON) -m imsep.decks.separation --out build/decks $(CELLS)
	$(PYTHON) -m imsep.decks.structure --out build/decks $(CELLS)

# reports/decks.md from the last sign-off run
report-decks:
	$(PYTHON) -m imsep.decks.report

test: pytest signoff

# ----------------------------------------------------------------------------
# Probes and studies, outside CI
# ----------------------------------------------------------------------------

probe-strike: extract venv
	$(PYTHON) probes/strike/run.py

probe-hold: extract venv
	PYTHONPATH=. $(PYTHON) probes/hold/run.py --jobs 6

report-lib: lib
	$(PYTHON) -m imsep.characterise.report

study-flexcell:
	bash studies/flexcell/run.sh

study-delta: venv lef extract
	bash studies/delta/run.sh

clean:
	rm -rf build
