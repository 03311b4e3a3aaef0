# Douprim: `make` sets up build/venv, builds netlists, layouts and views; `make test` runs the
# tests, `signoff run signoff/integrator.toml`, and prints signoff/pending.
# PYTHON makes the venv; every Python step runs through the venv's python ($(VPY)).
PYTHON ?= python3
VENV ?= build/venv
SIGNOFF ?= signoff
VPY := $(VENV)/bin/python
# stamp of the venv's install: remade (pip install) only when pyproject.toml or its reader changes
STAMP := $(VENV)/.douprim-installed
KIT := sky130A
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH),)

PRIMS := $(wildcard douprim/primitives/*.py) $(wildcard douprim/templates/*.j2)
MAGIC_TCL := $(wildcard douprim/magic/*.tcl)

.PHONY: all venv check-pdk netlists layout test signoff pending core-bench core-startup core-study core-ac follower-comp core-supply parasitics bias-study probe fit avt size region-check clean

all: venv netlists layout

# -- set-up: each check stops make with one line (make's $(error)) naming what is missing --------------------
# probes of PYTHON, expanded only when the stamp is remade
PY_PATH = $(shell command -v $(PYTHON) 2>/dev/null)
PY_NEW_ENOUGH = $(shell $(PYTHON) -c 'import sys; print(sys.version_info >= (3, 11))' 2>/dev/null)
PY_HAS_VENV = $(shell $(PYTHON) -c 'import ensurepip, venv' >/dev/null 2>&1 && echo yes)

# the kit, checked on every run (an order-only prerequisite of the stamp: it never forces a reinstall)
check-pdk:
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set; point it at the folder that holds $(KIT)))
	$(if $(wildcard $(PDK_ROOT)/$(KIT)/.),,$(error PDK_ROOT=$(PDK_ROOT) does not hold $(KIT); point it at the folder that holds $(KIT)))

venv: $(STAMP)

# installs exactly [project] dependencies and the test extra of pyproject.toml (not the douprim package:
# PYTHONPATH holds the repository); the venv's own output goes to $(VENV).log
$(STAMP): pyproject.toml douprim/project.py | check-pdk
	$(if $(PY_PATH),,$(error python3 not found (PYTHON=$(PYTHON)); install python3 or set PYTHON))
	$(if $(filter True,$(PY_NEW_ENOUGH)),,$(error $(PY_PATH) is not Python 3.11 or newer; install python3 3.11 or newer))
	$(if $(PY_HAS_VENV),,$(error $(PY_PATH) cannot make a virtual environment (no ensurepip); install python3-venv))
	@mkdir -p $(dir $(VENV))
	$(PYTHON) -m venv $(VENV) >$(VENV).log 2>&1 || \
	  { echo "make: $(PY_PATH) cannot make a virtual environment in $(VENV); see $(VENV).log" >&2; exit 1; }
	$(VPY) -m douprim.project requirements >$(VENV)/requirements.txt
	$(VPY) -m pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	cp $(VENV)/requirements.txt $@

netlists: cells/cci_core.spice cells/cci_bias.spice

cells/cci_core.spice cells/cci_bias.spice &: design/integrator.toml douprim/cells.py $(PRIMS) | venv
	$(VPY) -m douprim.cells

layout: build/gds/cci_core.gds

build/gds/cci_core.gds: cells/cci_core.spice douprim/layout.py $(MAGIC_TCL) $(PRIMS) | venv
	$(VPY) -m douprim.layout cci_core

test: all
	$(VPY) -m pytest -q
	$(MAKE) --no-print-directory signoff

# signoff's own exit status stands (1 on FAIL, 2 on ERROR); the pending list is printed either way.
# signoff runs its own Python; the venv's bin comes first on PATH for any script it starts.
signoff: all
	PATH="$(abspath $(VENV))/bin:$$PATH" $(SIGNOFF) run signoff/integrator.toml; status=$$?; \
	echo "== signoff/pending (open items)"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

# the core's operating point at every corner and its integration transient (rewrites docs/core-op-table.md
# and docs/core-integration.png, both generated and committed)
core-bench: netlists venv
	$(VPY) -m douprim.corebench

# the core against its share of the specification (design review C1-C4, C8): IM3 in a lossy loop,
# 40-sample offset with a hand budget, swing and bias spread at every corner, all runs in parallel
# (rewrites docs/core-study.md, generated and committed; `make test` runs its tt points only)
core-study: netlists venv
	$(VPY) -m douprim.studies.core_study

# the two cores on the bias cell in small-signal AC at every corner (architecture 2.4 'Bandwidth', 6; design
# review D1, D2, D5, D6): H's figures by douprim.measure.acfit, the servos frozen, the poles by hand, the follower
# loops broken (rewrites docs/core-ac.md and data/k_calibration.csv from the AC crossing, generated and
# committed; `make test` runs its tt point)
core-ac: netlists venv
	$(VPY) -m douprim.studies.core_ac

# the follower loops' compensation forms tried on the two cores on the bias cell at every corner (rewrites
# docs/follower-comp.md and data/follower_comp.toml, the chosen form the sizer builds into the core)
follower-comp: netlists venv
	$(VPY) -m douprim.studies.follower_comp

# the core AC study and the region check at VDD 1.62 V and 1.98 V at three corners (rewrites docs/core-supply.md;
# run once, outside CI)
core-supply: netlists venv
	$(VPY) -m douprim.studies.core_supply

# the drawn core's wiring capacitance between every pair of its nets from `signoff extract` (rewrites
# data/core_parasitics.csv, generated and committed; the core benches put each pair inside their copies of the core)
parasitics: layout venv
	$(VPY) -m douprim.studies.parasitics

# the bias cell on its schematic at every corner, the card's xhigh_po TC restored: currents against the
# sizer, regions, compliance, supply, line, power-up, second opinions (docs/bias-study.md), and the two
# cores fed by it: regions and f_u per corner from the integration transient (docs/core-on-bias.md);
# both generated and committed; `make test` runs their tt points only
bias-study: netlists venv
	$(VPY) -m douprim.studies.bias_study
	$(VPY) -m douprim.studies.core_on_bias

# second review, case 2: the core from power-up (rewrites docs/core-startup.md, generated and committed)
core-startup: netlists venv
	$(VPY) -m douprim.corebench --startup

# the ACM fit and the kit's values per corner on a fixed grid (rewrites data/acm_fit.csv,
# data/kit_corners.csv, data/gmid.csv; generated and committed; design review R8: `make` never runs it)
fit: venv
	$(VPY) -m douprim.fit

# A_VT measured on the kit's tt_mm section (rewrites data/avt_tt_mm.csv, generated and committed)
avt: venv
	$(VPY) -m douprim.avt

# the core and bias sizer: reads only the committed data, rewrites design/integrator.toml,
# docs/core-sizing.md and docs/bias-sizing.md (generated and committed); `make` never resizes (design
# review R8); `python3 -m douprim.sizer --bias-only` keeps the core and sizes the bias cell only
size: venv
	$(VPY) -m douprim.sizer

# the region check against ngspice's vdsat at every corner (rewrites docs/region-check.md)
region-check: netlists venv
	$(VPY) -m douprim.studies.regions_check

# design-review R6: the R-C extraction probe (one nfet, one xhigh_po, one pnp) through signoff extract
probe: check-pdk
	bash tests/probe/run.sh

clean:
	rm -rf build
