# Scry and its blocks

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
VENV = build/venv
PYTHON = $(VENV)/bin/python
BLOCK = build/gnss_lna
BENCHES = sparam supply gain noise ip3 stability
XSCHEM_HOME = $(CURDIR)/build/xschem-home
XSCHEM_RUN = HOME=$(XSCHEM_HOME) xschem --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc -s -q -x
XSCHEM = $(XSCHEM_RUN) -n

export PDK_ROOT

.PHONY: all setup size report balance impedances netlist layout wired parasitics signoff test variants spec-variants clean FORCE
.DELETE_ON_ERROR:

all: signoff

# set up the Python environment
# Every Python step runs the venv's interpreter, which is made from PYTHON_EXE and sees its KLayout
# module, so that the layout, the rule scripts and the tests read the same KLayout whatever PATH holds.
KLAYOUT_VERSION = import sys, klayout.db as db; print(sys.version.split()[0], db.__version__, db.__file__)

setup: $(VENV)/done

$(VENV)/done: pyproject.toml $(VENV)/interpreter
	$(PYTHON_EXE) -m venv --clear --system-site-packages $(VENV)
	found=$$($(PYTHON) -c '$(KLAYOUT_VERSION)' 2>/dev/null); wanted=$$($(PYTHON_EXE) -c '$(KLAYOUT_VERSION)'); \
	[ "$$found" = "$$wanted" ] || { echo "setup: the venv made from $(PYTHON_EXE) reads Python and KLayout as '$$found', not '$$wanted'" >&2; exit 1; }
	$(VENV)/bin/pip install --quiet -e '.[test]'
	$(PYTHON_EXE) -c '$(KLAYOUT_VERSION)' > $(VENV)/interpreter
	touch $@

# record the interpreter and its KLayout, rewritten only when they change so that the venv follows them
$(VENV)/interpreter: FORCE
	@mkdir -p $(VENV)
	@found=$$($(PYTHON_EXE) -c '$(KLAYOUT_VERSION)' 2>/dev/null) || { \
	  echo "setup: $(PYTHON_EXE) is no Python with KLayout's module (klayout.db); set PYTHON_EXE to one" >&2; exit 1; }; \
	[ "$$(cat $@ 2>/dev/null)" = "$$found" ] || echo "$$found" > $@

# size the block from its specification and design file, then report on the schematic of the new sizes
# The first sizing and its netlists go to CANDIDATE, and the second one writes the block's sizes, facts
# and report only when the network and balance checks hold, so that a refused sizing leaves them alone.
# The first sizing takes Q1's bias from the netlists of the committed sizes, because the sized capacitors
# and board parts move the operating point by no more than Ls's loss resistor does.
SIZE = $(VENV)/bin/scry size signoff/gnss_lna.limits.toml blocks/gnss_lna/design.toml --command-line "make size"
SCHEMATIC = --netlist $(BLOCK)/gnss_lna.spice --bench $(BLOCK)/tb_sparam.spice
CANDIDATE = build/scry/gnss_lna/candidate

size: setup netlist
	rm -rf $(CANDIDATE) && mkdir -p $(CANDIDATE)
	[ ! -f blocks/gnss_lna/facts.json ] || cp blocks/gnss_lna/facts.json $(CANDIDATE)/facts.json
	$(SIZE) --sizes $(CANDIDATE)/sizes.toml --facts $(CANDIDATE)/facts.json --report $(CANDIDATE)/first.md \
		--bias $(BLOCK)/gnss_lna.spice
	$(MAKE) netlist BLOCK=$(CANDIDATE) SIZES_FILE=$(CANDIDATE)/sizes.toml
	$(SIZE) --netlist $(CANDIDATE)/gnss_lna.spice --bench $(CANDIDATE)/tb_sparam.spice --report doc/scry/gnss_lna.md
	$(MAKE) netlist

# size again into build/, for the sign-off to compare with the committed sizes and report
report: setup netlist
	$(SIZE) $(SCHEMATIC) --sizes $(BLOCK)/sizes.toml --report build/scry/gnss_lna.md

# hold step 3's Cc against a sweep of Cc on the schematic
balance: setup netlist
	$(PYTHON) -m scry balance signoff/gnss_lna.limits.toml blocks/gnss_lna/design.toml --netlist $(BLOCK)/gnss_lna.spice

# hold step 2's model against the schematic node by node, at most JOBS runs at once when JOBS is given
impedances: setup netlist
	$(PYTHON) -m scry.impedances signoff/gnss_lna.limits.toml blocks/gnss_lna/design.toml --netlist $(BLOCK)/gnss_lna.spice \
		$(if $(JOBS),--jobs $(JOBS))

# netlist schematic and testbenches, into BLOCK from SIZES_FILE
SIZES_FILE = blocks/gnss_lna/sizes.toml

netlist: $(BLOCK)/gnss_lna.spice $(addprefix $(BLOCK)/tb_,$(addsuffix .spice,$(BENCHES)))

$(BLOCK)/sizes.tcl: $(SIZES_FILE) blocks/gnss_lna/gnss_lna.sch scry/sizes.py | setup
	$(PYTHON) -m scry.sizes $(SIZES_FILE) --schematic blocks/gnss_lna/gnss_lna.sch --tcl $@

# The input pair's vector instances take their widths from the sizes (units.tcl) before the netlist is written.
$(BLOCK)/gnss_lna.spice: blocks/gnss_lna/gnss_lna.sch blocks/gnss_lna/gnss_lna.sym blocks/gnss_lna/units.tcl $(BLOCK)/sizes.tcl | setup
	mkdir -p $(XSCHEM_HOME)/.xschem
	$(XSCHEM_RUN) --tcl "set undo_type memory; source $(BLOCK)/sizes.tcl; set top_is_subckt 1" \
		--command "source blocks/gnss_lna/units.tcl" -o $(BLOCK) $<
	grep -q '^\.subckt gnss_lna ' $@
	! grep -q 'IS MISSING' $@
	$(PYTHON) -m scry.sizes $(SIZES_FILE) --netlist $@

$(BLOCK)/tb_%.spice: blocks/gnss_lna/tb_%.sch blocks/gnss_lna/gnss_lna.sym blocks/gnss_lna/gnss_lna.sch $(BLOCK)/sizes.tcl
	mkdir -p $(XSCHEM_HOME)/.xschem
	$(XSCHEM) --tcl "set undo_type memory; source $(BLOCK)/sizes.tcl; append XSCHEM_LIBRARY_PATH :$(CURDIR)/blocks/gnss_lna" -o $(BLOCK) $<
	grep -q '^x1 .* gnss_lna$$' $@
	! grep -q 'IS MISSING' $@

# draw the layout
layout: $(BLOCK)/gnss_lna.gds

# The kit's PCell library writes and deletes fixed file names in TMPDIR when it loads, so runs that
# start together (the sign-off's faults) each get a folder of their own.
$(BLOCK)/gnss_lna.gds: blocks/gnss_lna/layout.py blocks/gnss_lna/sizes.toml $(wildcard layout/*.py) $(VENV)/done
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON) blocks/gnss_lna/layout.py; status=$$?; rm -rf $$tmp; exit $$status

# Magic's extraction with the measured wiring to each npn13G2 terminal, which the sign-off simulates
# Magic extracts no wire resistance to an npn13G2, so layout/wire_r.py measures it on the GDS.
wired: $(BLOCK)/gnss_lna_wired.spice

$(BLOCK)/gnss_lna_wired.spice: $(BLOCK)/gnss_lna.gds $(BLOCK)/gnss_lna.spice layout/wire_r.py scry/wiring.py $(VENV)/done
	signoff extract signoff/gnss_lna.toml gnss_lna -D wired= --to build/magic --out build/signoff/magic
	$(PYTHON) layout/wire_r.py $(BLOCK)/gnss_lna.gds --cell gnss_lna --json $(BLOCK)/wire_r.json
	$(PYTHON) -m scry.wiring --extracted build/magic/gnss_lna.spice --wiring $(BLOCK)/wire_r.json --write $@

# net capacitances that Scry counts, from Magic's extraction of the current layout
# `make parasitics` writes the block's own file, which `make size` reads; the copy in BLOCK is the
# sign-off's, which it holds equal to the committed file.
PARASITICS = $(PYTHON) -m scry.parasitics build/magic/gnss_lna.spice --write

parasitics: $(BLOCK)/gnss_lna_wired.spice
	$(PARASITICS) blocks/gnss_lna/parasitics.toml

$(BLOCK)/parasitics.toml: $(BLOCK)/gnss_lna_wired.spice scry/parasitics.py
	$(PARASITICS) $@

# sign off the block
signoff: setup netlist layout report wired $(BLOCK)/parasitics.toml
	signoff run signoff/gnss_lna.toml; status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: setup netlist
	$(PYTHON) -m pytest -q -rxX tests

# build every size variant in its own copy under build/variants/ and run DRC and LVS on it, at most JOBS
# at once when JOBS is given (kept out of CI because it takes minutes)
variants: setup
	$(PYTHON) -m scry.variants tests/cases/size_variants.toml $(if $(JOBS),--jobs $(JOBS))

# size every specification variant in its own copy under build/spec_variants/, run the sparam, gain and
# noise testbenches on its schematic and hold Scry's predictions against them, at most JOBS at once
# (kept out of CI because it takes minutes)
spec-variants: setup
	$(PYTHON) -m scry.specvariants run tests/cases/spec_variants/family.toml $(if $(JOBS),--jobs $(JOBS))

clean:
	rm -rf build
