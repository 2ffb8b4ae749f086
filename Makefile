# nodomainleak build: size tables -> views -> extraction -> sign-off.
# `make` builds every cell and view and runs the sign-off; `make test` runs
# the unit tests beside that build, then the sign-off and the block's
# timing.  Every writer writes under build/.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
CONFIG := signoff/nodomainleak.toml
# the locked corners, by name (signoff/nodomainleak.limits.toml)
CORNERS := $(shell $(PYTHON) -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("signoff/nodomainleak.limits.toml", "rb"))["corner"]))')
TT := tt_025C_1v80
# the cores this process may use; nproc alone reads OMP_NUM_THREADS (1
# here, exported below) as the count, so unset it for the question
NPROC := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
CHAR := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),build/char/$(k)/$(c).json))
LIBS := $(foreach k,$(CORNERS),build/lib/nodomainleak__$(k).lib)

export OMP_NUM_THREADS := 1
# this tree's sources first: in a copy of the project (signoff's planted
# faults) the venv's editable install still names the original tree
export PYTHONPATH := $(CURDIR)/src

.PHONY: all venv cells views extract char lib verilog abutarray block built block-timing signoff reports test unit clean

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# one file rule per cell and view, so make -j draws cells in parallel
build/gds/%.gds build/lef/%.lef build/spice/%.spice: cells/%.toml $(VENV)/.installed $(shell find src/nodomainleak -name '*.py' -not -path '*/char/*' -not -name liberty.py -not -name libertyfile.py)
	$(PY) -m nodomainleak.build $*

cells: $(foreach c,$(CELLS),build/gds/$(c).gds build/lef/$(c).lef build/spice/$(c).spice)

# every signal pin of each built LEF has room for an mcon whose met1 pad
# keeps m1.2 from the cell's other met1: what a router needs to reach it
.PHONY: pinaccess
pinaccess: cells
	$(PY) -m nodomainleak.layout.pinaccess $(foreach c,$(CELLS),build/lef/$(c).lef)

# the netlist signoff's arcs check simulates, and the one characterised
build/extracted/%.spice: build/gds/%.gds build/spice/%.spice
	signoff extract $(CONFIG) $*

extract: $(foreach c,$(CELLS),build/extracted/$(c).spice)

# every cell at every corner in one pool of ngspice runs, one process per
# cell and corner (design review R6); the Liberty writer and the tables'
# re-simulation (char/resimulate.py) are apart, so a change to either
# reruns no simulation
$(CHAR) &: $(foreach c,$(CELLS),build/extracted/$(c).spice cells/$(c).toml) $(filter-out %/resimulate.py,$(wildcard src/nodomainleak/char/*.py)) src/nodomainleak/logic.py src/nodomainleak/libertyfile.py src/nodomainleak/topologies.py
	$(PY) -m nodomainleak.char.simulate $(CELLS)

char: $(CHAR)

# a shifter's input domains (LOWVDD) come from its topology
build/lib/nodomainleak__%.lib: $(foreach c,$(CELLS),build/char/%/$(c).json cells/$(c).toml) src/nodomainleak/views/liberty.py src/nodomainleak/libertyfile.py src/nodomainleak/topologies.py
	$(PY) -m nodomainleak.views.liberty --corner $* $(CELLS)

lib: $(LIBS)

# specify delays from the tt Liberty at its kit comparison point
build/verilog/%.v: cells/%.toml build/lib/nodomainleak__$(TT).lib src/nodomainleak/views/verilog.py src/nodomainleak/views/liberty.py src/nodomainleak/libertyfile.py
	$(PY) -m nodomainleak.views.verilog --lib build/lib/nodomainleak__$(TT).lib $*

verilog: $(foreach c,$(CELLS),build/verilog/$(c).v)

# the shifters in the placements their LEF allows, through the kit's KLayout
# and Magic decks (signoff's abutment flips them against it: signoff/pending)
SHIFTERS := $(filter ndl__lsbuf%,$(CELLS))
abutarray: $(foreach c,$(CELLS),build/gds/$(c).gds)
	$(PY) -m nodomainleak.layout.abutarray $(SHIFTERS)

# the routed proof block crossing16 (architecture section 10): ORFS on
# sky130hd with the views just built, in a run folder of its own; the
# files signoff's [routed] and block/sta.tcl read are copied beside it.
# The sub-make gets no jobserver: the flow's steps run one after another.
BLOCK_RESULTS := build/block/orfs/results/sky130hd/crossing16/base
BLOCK_FILES := $(addprefix build/block/6_final.,odb gds v spef sdc)
$(BLOCK_FILES) &: $(wildcard block/*) $(foreach c,$(CELLS),build/gds/$(c).gds build/lef/$(c).lef) $(LIBS)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make block: no OpenROAD-flow-scripts at FLOW_HOME='$(FLOW_HOME)'"; exit 1; }
	rm -rf build/block && mkdir -p build/block/orfs
	cd build/block/orfs && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block/orfs NUM_CORES=$(NPROC) \
	    > ../flow.log 2>&1 || { tail -n 40 ../flow.log; echo "make block: the flow failed; build/block/flow.log"; exit 1; }
	for f in $(notdir $(BLOCK_FILES)); do cp $(BLOCK_RESULTS)/$$f build/block/$$f; done

block: $(BLOCK_FILES)

# committed copies of the built views (design review R5)
views: cells lib verilog
	$(PY) -m nodomainleak.views.refresh --corners $(CORNERS) -- $(CELLS)

# every view signoff reads
built: cells lib verilog block

# only a last line SIGNOFF PASS is signed off; OPEN (every failure on
# signoff/pending) lets the build go on, anything else stops it
signoff: built
	signoff run $(CONFIG) | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -q '^SIGNOFF \(PASS\|OPEN\) '

reports: signoff
	$(PY) -m nodomainleak.report.area --run build/signoff/nodomainleak
	$(PY) -m nodomainleak.report.refpoint --run build/signoff/nodomainleak
	$(PY) -m nodomainleak.report.kitcompare --run build/signoff/nodomainleak
	$(PY) -m nodomainleak.report.shiftcompare --run build/signoff/nodomainleak
	$(PY) -m nodomainleak.report.nandcompare --run build/signoff/nodomainleak
	$(PY) -m nodomainleak.report.ratio --lib lib

# crossing16's static timing at every locked corner, the hand sum of its
# paths and its picture, from ORFS's results in BLOCK_RUN (`make block`
# puts 6_final.{odb,gds,v,spef,sdc} there); BLOCK_LIB_DIR=lib times the
# committed Liberty instead of build/lib.  The report writer lists what the
# block fails and then exits 1, after writing reports/block_timing.md.
BLOCK_RUN ?= build/block
BLOCK_LIB_DIR ?= build/lib
BLOCK_STA := build/block/sta
# the library's cells in the block, as block/config.mk lists them
BLOCK_CELLS := $(shell sed -n 's/^export NDL_CELLS := //p' block/config.mk)
BLOCK_LIBS := $(foreach k,$(CORNERS),$(BLOCK_LIB_DIR)/nodomainleak__$(k).lib)
KIT_LIBS := $(foreach k,$(CORNERS),$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(k).lib)
block-timing: $(BLOCK_RUN)/6_final.v $(BLOCK_RUN)/6_final.spef $(BLOCK_RUN)/6_final.gds $(BLOCK_LIBS) $(VENV)/.installed
	mkdir -p $(BLOCK_STA)
	klayout -zz -r block/picture.py -rd gds=$(BLOCK_RUN)/6_final.gds -rd png=build/block/crossing16.png
	cp build/block/crossing16.png reports/block_crossing16.png
	sha256sum $(BLOCK_RUN)/6_final.v $(BLOCK_RUN)/6_final.spef block/crossing16.sdc $(BLOCK_LIBS) $(KIT_LIBS) \
	  > $(BLOCK_STA)/inputs.sha256
	for k in $(CORNERS); do \
	  NDL_CORNER=$$k NDL_BLOCK_RUN=$(BLOCK_RUN) NDL_STA_OUT=$(BLOCK_STA) NDL_LIB_DIR=$(BLOCK_LIB_DIR) NDL_CELLS="$(BLOCK_CELLS)" \
	    sta -no_init -no_splash -exit block/sta.tcl > $(BLOCK_STA)/$$k.log 2>&1 \
	    || { cat $(BLOCK_STA)/$$k.log; exit 1; }; \
	done
	$(PY) -m nodomainleak.report.blocktiming --sta $(BLOCK_STA)

# one pytest worker a core, each in a run folder of its own (pytest-xdist's
# basetemp per worker); a module's tests stay on one worker, so its
# simulations shared by module fixtures run once; the Liberty's tables are
# re-simulated on the extracted netlists (tests/test_between_points.py)
unit: $(VENV)/.installed extract
	$(PY) -m pytest -q -n $(NPROC) --dist loadscope

# the build, then the unit tests, then signoff, each on all the cores, then
# the block's timing; each stage's time for reports/ci_time.md.  The unit
# tests run after the characterisation, not beside it: on two cores the
# two together left a test's ngspice run past its 300 s time-out.
test:
	@t=$$(date +%s); $(MAKE) -j$(NPROC) --output-sync=target built \
	  && echo "make test: the build, $$(( $$(date +%s) - t )) s"
	@t=$$(date +%s); $(MAKE) unit && echo "make test: unit tests, $$(( $$(date +%s) - t )) s"
	@t=$$(date +%s); $(MAKE) signoff && echo "make test: signoff, $$(( $$(date +%s) - t )) s"
	@t=$$(date +%s); $(MAKE) block-timing && echo "make test: block timing, $$(( $$(date +%s) - t )) s"

clean:
	rm -rf build
