# gibbon-coil flow

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
VENV       := .venv
CELLS      := tgmux2 padesd
# Cells drawn as schematics only, so far
SCHEMATICS := gatepump
BENCHES    := ron iso leak pad hbm powerup pump
export PDK_ROOT PDK

# The commit that a signoff run judges, kept beside its run folder (signoff empties that folder),
# so that the datasheet names the run's commit and not the one it is written on.
RUN_COMMIT = mkdir -p build/signoff && { git rev-parse --short=12 HEAD 2>/dev/null || echo "with no commit"; } \
  | sed "$$(git status --porcelain --untracked-files=no 2>/dev/null | grep -qv 'doc/datasheet.md$$' && echo 's/$$/ with uncommitted changes/')" \
  > build/signoff/coilpad.commit

# doc_commit,DOC: the commit that a generated document names, with any change outside that document noted.
doc_commit = { git rev-parse --short=12 HEAD 2>/dev/null || echo "with no commit"; } \
  | sed "$$(git status --porcelain --untracked-files=no 2>/dev/null | grep -qv '$(1)$$' && echo 's/$$/ with uncommitted changes/')"

# The default spiral of make pi and make demo: the termination spiral's design point, 4.97 nH by MC
# without factors at w 6 um, in whole turns so that lead A runs straight to PAD and lead B to TT
PI_SPIRAL := --dout 160 --turns 5 --width 6 --space 1.6

# The folder that holds the copy of the reference paper, given on the command line of make tables.
PAPER = $(REFERENCES)/methodology-series-inductance-cmos-inductors.txt

# need,TOOL: stop here, in one line, when TOOL is not on PATH.
need = @command -v $(1) >/dev/null 2>&1 || { echo "missing tool: $(1) (needed by make $@)" >&2; exit 127; }

.PHONY: all netlist devices layout digest signoff extract test pytest demo venv datasheet probes clean study study-doc tables pi pi-doc topology topology-short size size-doc esd-check check-rings check-vias
all: layout

# xschem wants a .xschem folder in HOME; CI's HOME may be empty.
netlist: $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice) $(BENCHES:%=build/benches/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	$(call need,xschem)
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@" >&2; rm -f $@; exit 1; }

build/benches/%.spice: xschem/%.sch $(CELLS:%=xschem/%.sym) $(SCHEMATICS:%=xschem/%.sym)
	$(call need,xschem)
	@mkdir -p build/benches "$${HOME:-/tmp}/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/benches -N $*.spice $*.sch
	@grep -q '^\.control' $@ || { echo "xschem wrote no .control block in $@" >&2; rm -f $@; exit 1; }

devices: $(CELLS:%=build/devices/%.done)
build/devices/%.done: build/netlist/%.spice layout/devices.tcl
	$(call need,magic)
	@mkdir -p build/devices
	CELL=$* NETLIST=build/netlist/$*.spice OUTDIR=build/devices \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl </dev/null >build/devices/$*.log 2>&1 \
	  || { tail -20 build/devices/$*.log >&2; exit 1; }
	@touch $@

layout: $(CELLS:%=build/gds/%.gds)
build/gds/%.gds: build/devices/%.done layout/%.py layout/common.py
	$(call need,klayout)
	@test -x $(PYTHON_EXE) || { echo "missing tool: $(PYTHON_EXE), a Python with the klayout module (needed by make $@)" >&2; exit 127; }
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py --netlist build/netlist/$*.spice --devices build/devices --out $@

# The guard-ring check on both cells: each listed device inside a closed ring of its tap type.
# Both cells are checked before make stops on a failure.
check-rings: layout
	@status=0; for cell in $(CELLS); do \
	  $(PYTHON_EXE) layout/checks/guard_ring.py build/gds/$$cell.gds layout/checks/$$cell.rings || status=1; \
	done; exit $$status

# Rewrite the committed layout digests after a change that is meant to move the layout;
# a test rebuilds each layout and compares it with its digest.
digest: layout
	@mkdir -p tests/cases/layout
	$(foreach cell,$(CELLS),$(PYTHON_EXE) layout/digest.py build/gds/$(cell).gds > tests/cases/layout/$(cell).digest &&) true

signoff: netlist layout build/size/spiral.toml
	$(call need,signoff)
	$(call need,ngspice)
	$(call need,netgen)
	@$(RUN_COMMIT)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/coilpad.toml

# doc/datasheet.md from the last signoff run (run make signoff first); the file names that run.
datasheet: venv
	$(VENV)/bin/python -m gibbon_coil.datasheet --run build/signoff/coilpad --out doc/datasheet.md \
	  $(CELLS:%=--cell %)

# The inductance-model study on the embedded default, the reference paper's four inductors.
study: venv
	$(VENV)/bin/gibbon-coil study --out build/study

# doc/study.md from a fresh study run; the file names the commit it was made from.
study-doc: venv
	$(VENV)/bin/gibbon-coil study --out build/study --doc doc/study.md --commit "$$($(call doc_commit,doc/study.md))"

# The pi model of the default spiral at tt: its table, build/pi/spiral_pi.spice, spiral.s2p and q.png.
pi: venv
	$(VENV)/bin/gibbon-coil pi $(PI_SPIRAL) --out build/pi

# doc/pimodel.md from a fresh pi model of the default spiral; the file names the commit it was made from.
pi-doc: venv
	$(VENV)/bin/gibbon-coil pi $(PI_SPIRAL) --out build/pi --doc doc/pimodel.md --commit "$$($(call doc_commit,doc/pimodel.md))"

# The topology study on the extracted mux: every arrangement, the windows and the variants, and doc/topology.md.
# It runs some 1500 ngspice decks, about 35 minutes on 8 cores.
topology: venv extract
	$(call need,ngspice)
	$(VENV)/bin/gibbon-coil topology --form full --out build/topology --doc doc/topology.md \
	  --commit "$$($(call doc_commit,doc/topology.md))"

# The ESD sizing rule on padesd's schematic: the four zap paths and the current budgets.
esd-check: venv build/netlist/padesd.spice
	$(VENV)/bin/gibbon-coil esd-check build/netlist/padesd.spice

# The via check: each cell's cuts against its list layout/checks/CELL.vias; every cell runs before it fails.
check-vias: layout
	@status=0; for cell in $(CELLS); do \
	  echo "$(PYTHON_EXE) layout/checks/vias.py build/gds/$$cell.gds layout/checks/$$cell.vias"; \
	  $(PYTHON_EXE) layout/checks/vias.py build/gds/$$cell.gds layout/checks/$$cell.vias || status=1; \
	done; exit $$status

# The study's short form, which CI runs: the termination spiral on a coarse grid at every corner and level.
topology-short: venv extract
	$(call need,ngspice)
	$(VENV)/bin/gibbon-coil topology --form short --out build/topology-short --doc build/topology-short/topology.md

# The sizing: the spiral's shape on the extracted padesd and tgmux2, build/size/spiral.toml
# (signoff holds design/spiral.toml equal to it). About 3 minutes on 8 cores.
size: build/size/spiral.toml
build/size/spiral.toml: $(CELLS:%=build/extracted/%.spice) $(wildcard gibbon_coil/*.py) signoff/coilpad.limits.toml \
  | venv
	$(call need,ngspice)
	$(VENV)/bin/gibbon-coil size --out build/size

# The sizing with doc/sizing.md and its plot; the document names the commit it was made from.
size-doc: venv extract
	$(call need,ngspice)
	$(VENV)/bin/gibbon-coil size --out build/size --doc doc/sizing.md --commit "$$($(call doc_commit,doc/sizing.md))"

# Rewrite the package's copy of the paper's tables from a copy of the paper.
tables: venv
	@test -n "$(REFERENCES)" || { echo "make tables needs REFERENCES=FOLDER, the folder of the paper's copy" >&2; exit 1; }
	@test -f $(PAPER) || { echo "missing file: $(PAPER)" >&2; exit 1; }
	$(VENV)/bin/python -m gibbon_coil.paper $(PAPER) --out gibbon_coil/data/paper_tables.toml

# Short simulations that answered review cases (probes/README.md); not part of signoff.
probes: build/probes/clamp_trigger.log build/probes/well_leakage.log
	@grep -E '^(v1|v2a|v2b|v3)_(pad|vdd)_peak_v|_iclamp_peak_a|_idn_rev_peak_a' build/probes/clamp_trigger.log
	@grep -E '^(pw2dn|ps2dn)_na' build/probes/well_leakage.log
build/probes/%.log: probes/%.sp
	$(call need,ngspice)
	@mkdir -p build/probes
	cd build/probes && ngspice -b ../../probes/$*.sp > $*.log 2>&1
	@! grep -qiE '^(error|.*simulation\(s\) aborted)' $@ || { grep -iE '^error' $@ | head -1 >&2; exit 1; }

clean:
	rm -rf build

# build/extracted/CELL.spice: Magic's extraction as signoff makes it (signoff extract).
extract: $(CELLS:%=build/extracted/%.spice)
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/coilpad.toml
	$(call need,signoff)
	$(call need,netgen)
	signoff extract signoff/coilpad.toml $*

# The venv holds the package and what its tests import; nothing else is installed.
venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(call need,$(PYTHON))
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	@touch $@

# What CI runs: the whole flow from source, the tests, then signoff on what was just built.
test: venv netlist layout extract
	$(call need,ngspice)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/python -m pytest -q
	$(MAKE) --no-print-directory esd-check
	$(MAKE) --no-print-directory check-rings
	$(MAKE) --no-print-directory check-vias
	$(MAKE) --no-print-directory topology-short
	$(MAKE) --no-print-directory signoff

# The main job on the embedded default: the inductance-model study, the pi model of the default spiral,
# the cells built and extracted, the spiral sized on them, and the cells signed off.
demo: venv netlist layout
	$(call need,signoff)
	$(VENV)/bin/gibbon-coil study --out build/study
	@echo
	$(VENV)/bin/gibbon-coil pi $(PI_SPIRAL) --out build/pi
	@echo
	$(MAKE) --no-print-directory size
	@$(RUN_COMMIT)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/coilpad.toml
	@echo; echo "== specification table (build/signoff/coilpad/spec/table.md)"; cat build/signoff/coilpad/spec/table.md
	@echo; echo "== open items (signoff/pending)"; grep -v '^#' signoff/pending
