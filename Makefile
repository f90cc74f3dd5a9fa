SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
.ONESHELL:
.DELETE_ON_ERROR:
.DEFAULT_GOAL := all

LOGIC_CELLS = clad_tspcdff_1 clad_tspcdiv2_1 clad_dmp23_1 clad_cmldiv2_1
PHYSICAL_CELLS = clad_tap_1 clad_fill_1 clad_fill_2
CELLS = $(LOGIC_CELLS) $(PHYSICAL_CELLS)
LIB_CORNERS = typ_1p20V_25C slow_1p08V_125C
TYPICAL = typ_1p20V_25C
TOOLS = signoff ngspice klayout magic netgen openroad

# set PYTHON to a Python 3.11 interpreter to skip the search
PYTHON ?=
VENV = .venv
PY = $(VENV)/bin/python
INSTALLED = $(VENV)/installed
BUILD = build
SIGNOFF_CONFIG = signoff/clad.toml
FRAME_PLAN = tests/cases/clad_frame_4.py
FRAME_CONFIG = tests/cases/clad_frame.toml
FRAME_GDS = $(BUILD)/frame/gds/clad_frame_4.gds
FRAME_LEF = $(BUILD)/frame/lef/clad_frame_4.lef
RESISTOR_PLAN = tests/cases/clad_resistor_frame.py
RESISTOR_CONFIG = tests/cases/clad_resistor_frame.toml
RESISTOR_GDS = $(BUILD)/resistor_frame/gds/clad_resistor_frame_14.gds
RESISTOR_LEF = $(BUILD)/resistor_frame/lef/clad_resistor_frame_14.lef
RESISTOR_EXTRACTED = $(BUILD)/signoff/clad-resistor-frame/netlists/clad_resistor_frame_14.spice
PENDING = signoff/pending

SOURCES := $(wildcard clad/*.py clad/*/*.py clad/*/*/*.py)
CHARACTERISER := $(wildcard clad/characterise/*.py) clad/spice.py clad/kit.py clad/files.py clad/progress.py
LAYOUT_SOURCES := $(filter-out $(wildcard clad/characterise/*.py) clad/spice.py clad/verilog.py clad/block.py \
  clad/strike.py clad/qcrit.py clad/speed.py clad/resize.py clad/bench.py clad/progress.py clad/recovery.py \
  clad/swing.py clad/division.py,$(SOURCES))
GDS = $(CELLS:%=$(BUILD)/gds/%.gds)
EXTRACTED = $(LOGIC_CELLS:%=$(BUILD)/extracted/%.spice)
LIB = $(LIB_CORNERS:%=$(BUILD)/lib/clad_%.lib)
LEF = $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/clad_site.lef
VERILOG = $(LOGIC_CELLS:%=$(BUILD)/verilog/%.v)
BLOCK = $(BUILD)/block
BLOCK_SOURCES = block/clad_block.v block/clad_block.sdc block/flow.tcl block/merge.py clad/block.py clad/template.py \
  clad/cells/physical.py clad/cells/dmp23.py clad/cells/cmldiv2.py
# the site first, since a macro read before its site loses it
BLOCK_LEFS = $(BUILD)/lef/clad_site.lef $(CELLS:%=$(BUILD)/lef/%.lef)
BLOCK_VIEWS = $(BLOCK)/clad_block.odb $(BLOCK)/clad_block.def $(BLOCK)/clad_block.gds $(BLOCK)/report.txt

# Each recipe runs as one bash script. begin prints the stage's wall time when the
# script exits, and removes the scratch folder that the stage writes into.
define begin
echo "== $(1)"
started=$$(date +%s)
scratch=""
trap 'status=$$?; [ -z "$$scratch" ] || rm -rf "$$scratch"; echo "== $(1): $$(( $$(date +%s) - started )) s$$( [ $$status -eq 0 ] || echo ", failed" )"' EXIT
endef

define need_module
if ! $(PY) -c 'import importlib.util, sys; sys.exit(importlib.util.find_spec("$(1)") is None)' 2>/dev/null; then
  echo "make: module $(1) ($(subst .,/,$(1)).py) is missing; it writes $(2)" >&2
  exit 1
fi
endef

.PHONY: all install kit gds extract lef lib verilog block views frame test check check-frame check-strike study-resize probe-leaked-node tools clean

all: kit gds extract lef lib verilog block

install: $(INSTALLED)

gds: $(GDS)
extract: $(EXTRACTED)
lef: $(LEF)
lib: $(LIB)
verilog: $(VERILOG)
block: $(BLOCK_VIEWS)

# interpreter and packages

$(INSTALLED): pyproject.toml
	@$(call begin,install)
	if [ -n "$(PYTHON)" ]; then
	  candidates="$(PYTHON)"
	else
	  # A pyenv shim may fail where HOME is empty, so each candidate is run and
	  # the venv is made from the interpreter it reports, never from the shim.
	  candidates="$$(type -ap python3.11 || true)"
	fi
	python=""
	for candidate in $$candidates; do
	  [ -x "$$candidate" ] || continue
	  if real=$$("$$candidate" -c 'import sys; assert sys.version_info[:2] == (3, 11); print(sys.executable)' 2>/dev/null); then
	    python=$$real
	    break
	  fi
	done
	if [ -z "$$python" ]; then
	  echo "make: no Python 3.11 found (looked for $(if $(PYTHON),$(PYTHON),python3.11 on PATH)); set PYTHON to a Python 3.11 interpreter" >&2
	  exit 1
	fi
	if ! [ -x $(PY) ] || ! $(PY) -c 'import sys; assert sys.version_info[:2] == (3, 11)' 2>/dev/null; then
	  echo "creating $(VENV) with $$python"
	  rm -rf $(VENV)
	  "$$python" -m venv $(VENV) || { rm -rf $(VENV); exit 1; }
	fi
	$(PY) -m pip install --quiet --disable-pip-version-check --no-input -e '.[test]'
	$(PY) -m pip freeze --disable-pip-version-check --exclude-editable > $@.tmp
	mv $@.tmp $@
	echo "installed $$(wc -l < $@) packages into $(VENV)"

# views

$(GDS) &: $(LAYOUT_SOURCES) $(INSTALLED)
	@$(call begin,gds)
	$(call need_module,clad.gds,$(BUILD)/gds)
	mkdir -p $(BUILD)/gds
	scratch=$$(mktemp -d $(BUILD)/gds.XXXXXX)
	$(PY) -m clad.gds "$$scratch"
	for cell in $(CELLS); do
	  [ -s "$$scratch/$$cell.gds" ] || { echo "make: clad.gds wrote no $$cell.gds" >&2; exit 1; }
	done
	mv "$$scratch"/*.gds $(BUILD)/gds/
	echo "gds: cells written: $(words $(CELLS))"

$(LEF) &: $(GDS) $(LAYOUT_SOURCES)
	@$(call begin,lef)
	$(call need_module,clad.abstract,$(BUILD)/lef)
	mkdir -p $(BUILD)/lef
	scratch=$$(mktemp -d $(BUILD)/lef.XXXXXX)
	$(PY) -m clad.abstract $(BUILD)/gds "$$scratch"
	for view in $(notdir $(LEF)); do
	  [ -s "$$scratch/$$view" ] || { echo "make: clad.abstract wrote no $$view" >&2; exit 1; }
	done
	mv "$$scratch"/*.lef $(BUILD)/lef/
	echo "lef: cells written: $(words $(CELLS)), and the site"

# The characteriser simulates exactly the netlist that signoff extract writes, which
# is also the one that signoff's own arcs check simulates again.
$(EXTRACTED) &: $(GDS) cells/*.spice
	@$(call begin,extract)
	command -v signoff > /dev/null || { echo "make: signoff is not on PATH; it writes $(BUILD)/extracted" >&2; exit 1; }
	rm -f $(EXTRACTED)
	signoff extract $(SIGNOFF_CONFIG) $(LOGIC_CELLS)
	for netlist in $(EXTRACTED); do
	  [ -s "$$netlist" ] || { echo "make: signoff extract wrote no $$netlist" >&2; exit 1; }
	done

$(LIB) &: $(EXTRACTED) $(LEF) $(CHARACTERISER) signoff/clad.limits.toml $(INSTALLED)
	@$(call begin,characterise)
	$(call need_module,clad.characterise,$(BUILD)/lib)
	mkdir -p $(BUILD)/lib
	scratch=$$(mktemp -d $(BUILD)/lib.XXXXXX)
	$(PY) -m clad.characterise "$$scratch" --netlists $(BUILD)/extracted --lef $(BUILD)/lef --work $(BUILD)/characterise
	for view in $(notdir $(LIB)); do
	  [ -s "$$scratch/$$view" ] || { echo "make: clad.characterise wrote no $$view" >&2; exit 1; }
	done
	mv "$$scratch"/*.lib $(BUILD)/lib/
	echo "lib: corners written: $(words $(LIB_CORNERS))"

$(VERILOG) &: $(SOURCES) $(BUILD)/lib/clad_$(TYPICAL).lib $(INSTALLED)
	@$(call begin,verilog)
	$(call need_module,clad.verilog,$(BUILD)/verilog)
	mkdir -p $(BUILD)/verilog
	scratch=$$(mktemp -d $(BUILD)/verilog.XXXXXX)
	$(PY) -m clad.verilog "$$scratch" --liberty $(BUILD)/lib/clad_$(TYPICAL).lib
	for view in $(notdir $(VERILOG)); do
	  [ -s "$$scratch/$$view" ] || { echo "make: clad.verilog wrote no $$view" >&2; exit 1; }
	done
	mv "$$scratch"/*.v $(BUILD)/verilog/
	echo "verilog: cells written: $(words $(LOGIC_CELLS))"

# The old routed views go first, so that a failed run leaves none behind. The
# flow reads the committed typical Liberty, since nothing in it is timing driven.
$(BLOCK_VIEWS) &: $(GDS) $(LEF) $(BLOCK_SOURCES) lib/clad_$(TYPICAL).lib $(INSTALLED)
	@$(call begin,block)
	rm -f $(BLOCK_VIEWS)
	command -v openroad > /dev/null || { echo "make: openroad is not on PATH; it routes $(BLOCK)" >&2; exit 1; }
	technology_lef=$$($(PY) -c 'from clad import kit; print(kit.technology_lef())')
	layer_map=$$($(PY) -c 'from clad import kit; print(kit.layer_map())')
	mkdir -p $(BLOCK)
	scratch=$$(mktemp -d $(BUILD)/block.XXXXXX)
	$(PY) -m clad.block netlist block/clad_block.v $(LEF)
	$(PY) -m clad.block floorplan block/clad_block.v "$$scratch/floorplan.tcl"
	status=0
	CLAD_TECH_LEF="$$technology_lef" CLAD_LEFS="$(BLOCK_LEFS)" CLAD_LIBERTY=lib/clad_$(TYPICAL).lib \
	CLAD_NETLIST=block/clad_block.v CLAD_SDC=block/clad_block.sdc CLAD_FLOORPLAN="$$scratch/floorplan.tcl" \
	CLAD_OUT="$$scratch" openroad -no_init -no_splash -exit block/flow.tcl > "$$scratch/flow.log" 2>&1 || status=$$?
	cp "$$scratch/flow.log" $(BLOCK)/flow.log
	grep -E '^== flow|^flow:|ERROR' "$$scratch/flow.log" || true
	if [ $$status -ne 0 ]; then echo "make: the block flow failed with exit $$status, see $(BLOCK)/flow.log" >&2; exit 1; fi
	$(PY) -m clad.block report "$$scratch/clad_block.def" "$$scratch/route_drc.rpt" "$$scratch/report.txt" \
	  --router-log "$$scratch/flow.log"
	$(PY) block/merge.py "$$scratch/clad_block.def" "$$scratch/clad_block.gds" --lef "$$technology_lef" $(BLOCK_LEFS) \
	  --gds $(GDS) --map "$$layer_map"
	mv "$$scratch/clad_block.odb" "$$scratch/clad_block.def" "$$scratch/clad_block.gds" "$$scratch/report.txt" $(BLOCK)/

# template frame case

frame: $(FRAME_LEF)

$(FRAME_GDS): $(FRAME_PLAN) $(SOURCES) $(INSTALLED)
	@$(call begin,frame gds)
	mkdir -p $(dir $@)
	scratch=$$(mktemp -d $(BUILD)/frame.XXXXXX)
	$(PY) -m clad.gds --plan $(FRAME_PLAN) "$$scratch"
	mv "$$scratch"/clad_frame_4.gds $@

$(FRAME_LEF): $(FRAME_GDS)
	@$(call begin,frame lef)
	mkdir -p $(dir $@)
	scratch=$$(mktemp -d $(BUILD)/frame.XXXXXX)
	$(PY) -m clad.abstract $(dir $(FRAME_GDS)) "$$scratch"
	mv "$$scratch"/*.lef $(dir $@)

$(RESISTOR_GDS): $(RESISTOR_PLAN) $(SOURCES) $(INSTALLED)
	@$(call begin,resistor frame gds)
	mkdir -p $(dir $@)
	scratch=$$(mktemp -d $(BUILD)/resistor_frame/scratch.XXXXXX)
	$(PY) -m clad.gds --plan $(RESISTOR_PLAN) "$$scratch"
	mv "$$scratch"/clad_resistor_frame_14.gds $@

# clad/abstract.py has no pin table for the resistor frame, so its plan writes its abstract
$(RESISTOR_LEF): $(RESISTOR_GDS)
	@$(call begin,resistor frame lef)
	mkdir -p $(dir $@)
	scratch=$$(mktemp -d $(BUILD)/resistor_frame/scratch.XXXXXX)
	$(PY) $(RESISTOR_PLAN) lef $(dir $(RESISTOR_GDS)) "$$scratch"
	mv "$$scratch"/*.lef $(dir $@)

# committed views

views: $(LEF) $(LIB) $(VERILOG)
	@$(call begin,views)
	mkdir -p lef lib verilog
	copied=0
	for view in $(BUILD)/lef/*.lef $(BUILD)/lib/*.lib $(BUILD)/verilog/*.v; do
	  folder=$$(basename "$$(dirname "$$view")")
	  name=$$(basename "$$view")
	  cp "$$view" "$$folder/.$$name.tmp"
	  mv "$$folder/.$$name.tmp" "$$folder/$$name"
	  copied=$$((copied + 1))
	done
	echo "views: $$copied files copied to lef/, lib/ and verilog/"

# checks

kit: $(INSTALLED)
	@$(PY) -m clad.kit

tools:
	@missing=""
	for tool in $(TOOLS); do
	  command -v $$tool > /dev/null || missing="$$missing $$tool"
	done
	if [ -n "$$missing" ]; then
	  echo "make: not on PATH:$$missing" >&2
	  exit 1
	fi

test: $(INSTALLED)
	@$(call begin,pytest)
	status=0
	$(PY) -m pytest -q tests || status=$$?
	if [ $$status -eq 5 ]; then
	  echo "make: pytest collected no tests" >&2
	fi
	exit $$status

# The frame goes through the kit's DRC alone and beside itself, as the plan asks
# before any cell is drawn on the template. The resistor frame, with a long gate and
# an rhigh resistor in each band, goes through LVS and extraction as well, and its
# extracted netlist must keep each resistor with its nets and size.
check-frame: tools frame $(RESISTOR_LEF)
	@$(call begin,frame signoff)
	status=0
	signoff run $(FRAME_CONFIG) --only drc,abutment 2>&1 | tee $(BUILD)/frame/signoff.out.tmp || status=$$?
	mv $(BUILD)/frame/signoff.out.tmp $(BUILD)/frame/signoff.out
	if [ $$status -ne 0 ] || ! grep -q 'SIGNOFF PARTIAL' $(BUILD)/frame/signoff.out \
	   || grep -Eq '^(FAIL|ERROR|OPEN) ' $(BUILD)/frame/signoff.out; then
	  echo "make: the template frame did not pass drc and abutment" >&2
	  exit 1
	fi
	status=0
	signoff run $(RESISTOR_CONFIG) --only drc,abutment,lvs,lef,pex 2>&1 | tee $(BUILD)/resistor_frame/signoff.out.tmp \
	  || status=$$?
	mv $(BUILD)/resistor_frame/signoff.out.tmp $(BUILD)/resistor_frame/signoff.out
	if [ $$status -ne 0 ] || ! grep -q 'SIGNOFF PARTIAL' $(BUILD)/resistor_frame/signoff.out \
	   || grep -Eq '^(FAIL|ERROR|OPEN) ' $(BUILD)/resistor_frame/signoff.out; then
	  echo "make: the resistor frame did not pass drc, abutment, lvs, lef and pex" >&2
	  exit 1
	fi
	$(PY) $(RESISTOR_PLAN) extracted $(RESISTOR_EXTRACTED)

# STRIKE.1 reads the nets of each cell's diffusion by matching its GDS to cells/CELL.spice.
check-strike: $(GDS) $(INSTALLED)
	@$(call begin,strike)
	$(call need_module,clad.strike,$(BUILD)/strike/report.txt)
	mkdir -p $(BUILD)/strike
	$(PY) -m clad.strike $(GDS) --report $(BUILD)/strike/report.txt

check: tools all
	@$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory check-frame
	$(MAKE) --no-print-directory check-strike
	$(call begin,signoff)
	[ -f $(SIGNOFF_CONFIG) ] || { echo "make: $(SIGNOFF_CONFIG) is missing" >&2; exit 1; }
	mkdir -p $(BUILD)/check
	status=0
	signoff run $(SIGNOFF_CONFIG) 2>&1 | tee $(BUILD)/check/signoff.out.tmp || status=$$?
	mv $(BUILD)/check/signoff.out.tmp $(BUILD)/check/signoff.out
	echo "== $(PENDING)"
	if [ -f $(PENDING) ]; then cat $(PENDING); else echo "(no $(PENDING))"; fi
	verdict=$$(grep -Eo 'SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' $(BUILD)/check/signoff.out | tail -n 1 || true)
	echo "signoff verdict: $${verdict:-none}, exit $$status"
	if [ $$status -ne 0 ] || [ -z "$$verdict" ] || grep -Eq 'SIGNOFF (FAIL|ERROR)' $(BUILD)/check/signoff.out; then
	  exit 1
	fi

# Speed and critical charge of the flip-flop resized toward the divider, on its
# extracted netlist. Not part of check, since it takes about 3,600 ngspice runs.
study-resize: tools extract
	@$(call begin,resize study)
	$(call need_module,clad.resize,doc/tspcdff_resize.txt)
	$(PY) -m clad.resize doc/tspcdff_resize.txt --work $(BUILD)/resize --jobs $$(nproc) \
	  --with "$$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
	  --with $(BUILD)/extracted/clad_tspcdiv2_1.spice \
	  --with $(BUILD)/extracted/clad_dmp23_1.spice \
	  --with $(BUILD)/extracted/clad_cmldiv2_1.spice

# Review case on a leaked node: the classic register loses X while the clock is
# stopped high, and the flip-flop keeps it. Not part of check.
probe-leaked-node: tools extract
	@$(call begin,probe leaked node)
	folder=$(BUILD)/probes/leaked_node
	mkdir -p $$folder
	cp "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $$folder/
	cp tests/cases/leaked_node/*.sp $$folder/
	for deck in tests/cases/leaked_node/*.sp; do
	  name=$$(basename $$deck .sp)
	  (cd $$folder && PDK=ihp-sg13g2 ngspice -b $$name.sp > $$name.out 2>&1)
	  if grep -qiE '^error|failed' $$folder/$$name.out; then echo "make: $$name failed, see $$folder/$$name.out" >&2; exit 1; fi
	  echo "-- $$name"
	  grep -E '^[a-z_]+ += ' $$folder/$$name.out
	done

clean:
	rm -rf $(BUILD)
