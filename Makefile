# nodomainleak build: size tables -> views -> extraction -> sign-off.
# `make` builds every cell and view and runs the sign-off; `make test` runs
# the unit tests, then the sign-off.  Every writer writes under build/.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
CONFIG := signoff/nodomainleak.toml

export OMP_NUM_THREADS := 1

.PHONY: all venv cells views extract signoff reports test unit clean

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# one file rule per cell and view, so make -j draws cells in parallel
build/gds/%.gds build/lef/%.lef build/spice/%.spice build/verilog/%.v: cells/%.toml $(VENV)/.installed $(shell find src -name '*.py')
	$(PY) -m nodomainleak.build $*

cells: $(foreach c,$(CELLS),build/gds/$(c).gds build/lef/$(c).lef build/spice/$(c).spice build/verilog/$(c).v)

# committed copies of the built views (design review R5)
views: cells
	$(PY) -m nodomainleak.views.refresh $(CELLS)

build/extracted/%.spice: build/gds/%.gds build/spice/%.spice
	signoff extract $(CONFIG) $*

extract: $(foreach c,$(CELLS),build/extracted/$(c).spice)

# only a last line SIGNOFF PASS is signed off; OPEN (every failure on
# signoff/pending) lets the build go on, anything else stops it
signoff: cells
	signoff run $(CONFIG) | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -q '^SIGNOFF \(PASS\|OPEN\) '

reports: signoff
	$(PY) -m nodomainleak.report.area --run build/signoff/nodomainleak
	$(PY) -m nodomainleak.report.refpoint --run build/signoff/nodomainleak

unit: $(VENV)/.installed
	$(PY) -m pytest -q

test: unit signoff

clean:
	rm -rf build
