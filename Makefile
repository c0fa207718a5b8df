# Two commands set everything up: `make run` and `make test`.
PY ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: run test install clean

$(STAMP): pyproject.toml
	@command -v $(PY) >/dev/null || { echo "error: $(PY) not found"; exit 1; }
	$(PY) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e .
	touch $(STAMP)

install: $(STAMP)

run: $(STAMP)
	$(BIN)/evade fit --no-paper --out out
	$(BIN)/evade show 8 1,2,4 --out out
	$(BIN)/evade characterise --width 8 --fo 1,2,4 --point p1 --grid ci --fits out/effort_fits.json --out out

test: $(STAMP)
	$(BIN)/pytest -q

clean:
	rm -rf build out
