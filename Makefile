# Two commands set everything up: `make run` and `make test`.
PY ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
# where the main job writes (tests run it into a temporary folder)
OUT ?= out
BUILD ?= build
# ENGINE=spice only: states, every table point the largest over the vectors of its arcs'
# logical state classes (screened) and those the composition found worst; electrical, the
# same over finer classes (evade/views/states.py, evade/views/run.py)
VECTORS ?= states
# composed: OpenSTA over our per-state cell libraries, each macro refereed by SPICE on a fixed
# list of arcs before it is written (evade/views/compose.py; measurements "Composed macros (issue 27)");
# spice: every table from ngspice runs of the adder (the reference)
ENGINE ?= composed

.PHONY: run test install clean unmet release layout

$(STAMP): pyproject.toml
	@command -v $(PY) >/dev/null || { echo "error: $(PY) not found"; exit 1; }
	$(PY) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e .
	touch $(STAMP)

install: $(STAMP)

# The main job on a small default: effort fits of the nine adder cells afresh in ngspice, the
# 8-bit (1,2,4) prefix graph, and on the 2x2 grid either (composed) that adder's six sizing
# points composed over the committed cell libraries, each refereed by SPICE on the fixed arcs,
# with the adder's datasheet; or (spice) its minimum-size macro from ngspice runs of the adder.
# Liberty, Verilog, SDF. Reads nothing beside the repository but $PDK_ROOT.
run: $(STAMP)
	$(BIN)/evade fit --no-paper --out $(OUT) --build $(BUILD)/fit
	$(BIN)/evade show 8 1,2,4 --out $(OUT)
ifeq ($(ENGINE),composed)
	$(BIN)/evade family --width 8 --fos 1,2,4 --grid ci --engine composed --referee fixed --fits $(OUT)/effort_fits.json --out $(OUT) --build $(BUILD)
else
	$(BIN)/evade characterise --width 8 --fo 1,2,4 --point p1 --grid ci --engine $(ENGINE) --vectors $(VECTORS) --referee fixed --fits $(OUT)/effort_fits.json --out $(OUT) --build $(BUILD)
endif

# The layout spine of the main job's adder (8-bit (1,2,4) p1): OpenROAD, Magic, Netgen,
# OpenSTA, ngspice -> reports/layout.md. Needs the effort fits `make run` writes.
layout: $(STAMP)
	@test -f $(OUT)/effort_fits.json || $(BIN)/evade fit --no-paper --out $(OUT) --build $(BUILD)/fit
	$(BIN)/evade layout --width 8 --fo 1,2,4 --point p1 --fits $(OUT)/effort_fits.json --build $(BUILD)/layout

# the slowest tests listed at the end: where CI's time goes, beside its yardstick
test: $(STAMP)
	$(BIN)/pytest -q --durations=25

# every row of spec.toml not yet met (CI prints it after the tests)
unmet: $(STAMP)
	$(BIN)/evade unmet

# A release is a version bump and a tag; refused while the unmet list holds a row.
# make release VERSION=x.y.z   (UNMET_FLAGS: extra `evade unmet` options, for its test)
release: $(STAMP)
	@test -n "$(VERSION)" || { echo "error: give VERSION=x.y.z"; exit 1; }
	$(BIN)/evade unmet --strict --unmet-only $(UNMET_FLAGS)
	sed -i 's/^version = ".*"/version = "$(VERSION)"/' pyproject.toml
	git commit -q -m "Release $(VERSION)" pyproject.toml
	git tag -a "v$(VERSION)" -m "EVADE $(VERSION)"

clean:
	rm -rf build out
