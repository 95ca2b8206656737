# ----------------------------------------------------------------------------
# Makefile  NYALA build, simulation and sign-off
# ----------------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON    ?= python3
CONFIGS   := $(wildcard signoff/*.toml)
CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists test sim check clean

all: netlists

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and undo in memory when several start at once
build/%.spice: cells/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt"; exit 1; }

build:
	mkdir -p build

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: netlists
	$(PYTHON) -m pytest -q tests

sim: netlists
	signoff sim signoff/nyala.toml mash_sine --corner tt

check: netlists test
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    echo "== signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
