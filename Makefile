# Douprim: `make` builds netlists, layouts and views; `make test` runs the tests,
# `signoff run signoff/integrator.toml`, and prints signoff/pending.
PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH),)

PRIMS := $(wildcard douprim/primitives/*.py) $(wildcard douprim/templates/*.j2)
MAGIC_TCL := $(wildcard douprim/magic/*.tcl)

.PHONY: all netlists layout test signoff pending core-bench core-startup core-study bias-study probe fit avt size region-check clean

all: netlists layout

netlists: cells/cci_core.spice cells/cci_bias.spice

cells/cci_core.spice cells/cci_bias.spice &: design/integrator.toml douprim/cells.py $(PRIMS)
	$(PYTHON) -m douprim.cells

layout: build/gds/cci_core.gds

build/gds/cci_core.gds: cells/cci_core.spice douprim/layout.py $(MAGIC_TCL) $(PRIMS)
	$(PYTHON) -m douprim.layout cci_core

test: all
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory signoff

# signoff's own exit status stands (1 on FAIL, 2 on ERROR); the pending list is printed either way
signoff: all
	$(SIGNOFF) run signoff/integrator.toml; status=$$?; \
	echo "== signoff/pending (open items)"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

# the core's operating point at every corner and its integration transient (rewrites docs/core-op-table.md
# and docs/core-integration.png, both generated and committed)
core-bench: netlists
	$(PYTHON) -m douprim.corebench

# the core against its share of the specification (design review C1-C4, C8): IM3 in a lossy loop,
# 40-sample offset with a hand budget, swing and bias spread at every corner, all runs in parallel
# (rewrites docs/core-study.md, generated and committed; `make test` runs its tt points only)
core-study: netlists
	$(PYTHON) -m douprim.studies.core_study

# the bias cell on its schematic at every corner, the card's xhigh_po TC restored: currents against the
# sizer, regions, compliance, supply, line, power-up, second opinions (docs/bias-study.md), and the two
# cores fed by it: regions and f_u per corner from the integration transient (docs/core-on-bias.md);
# both generated and committed; `make test` runs their tt points only
bias-study: netlists
	$(PYTHON) -m douprim.studies.bias_study
	$(PYTHON) -m douprim.studies.core_on_bias

# second review, case 2: the core from power-up (rewrites docs/core-startup.md, generated and committed)
core-startup: netlists
	$(PYTHON) -m douprim.corebench --startup

# the ACM fit and the kit's values per corner on a fixed grid (rewrites data/acm_fit.csv,
# data/kit_corners.csv, data/gmid.csv; generated and committed; design review R8: `make` never runs it)
fit:
	$(PYTHON) -m douprim.fit

# A_VT measured on the kit's tt_mm section (rewrites data/avt_tt_mm.csv, generated and committed)
avt:
	$(PYTHON) -m douprim.avt

# the core and bias sizer: reads only the committed data, rewrites design/integrator.toml,
# docs/core-sizing.md and docs/bias-sizing.md (generated and committed); `make` never resizes (design
# review R8); `python3 -m douprim.sizer --bias-only` keeps the core and sizes the bias cell only
size:
	$(PYTHON) -m douprim.sizer

# the region check against ngspice's vdsat at every corner (rewrites docs/region-check.md)
region-check: netlists
	$(PYTHON) -m douprim.studies.regions_check

# design-review R6: the R-C extraction probe (one nfet, one xhigh_po, one pnp) through signoff extract
probe:
	bash tests/probe/run.sh

clean:
	rm -rf build
