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

.PHONY: all netlists layout test sim check logic flow chunk_check alt_y1 crossings fault_y1_select \
        combiner_mash_dc sndr_sweep plots reltol_check latch_timing clean

all: netlists

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------
netlists: $(NETLISTS) build/nyala_int1_core.sp build/nyala_int1_core_schematic.sp

# The first integrator's core with the wire loads of its layout, for the
# benches that simulate its schematic: the modulator benches as it is, and
# noise and stability under a name of its own, because sign-off puts the
# extracted core in their place under the cell's name
build/nyala_int1_core.sp: netlist/nyala_int1_core.sp netlist/nyala_int1_core_wires.inc | build
	sed -e '/^\.ends nyala_int1_core$$/{r netlist/nyala_int1_core_wires.inc' -e 'd}' $< >$@
	echo '.ends nyala_int1_core' >>$@

build/nyala_int1_core_schematic.sp: build/nyala_int1_core.sp
	sed -e 's/^\.subckt nyala_int1_core /.subckt nyala_int1_core_schematic /' \
	    -e 's/^\.ends nyala_int1_core$$/.ends nyala_int1_core_schematic/' $< >$@
	@grep -q '^\.subckt nyala_int1_core_schematic ' $@ || { echo "no renamed core in $@"; exit 1; }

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
# Layout of the first integrator's core
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/nyala_int1_core.gds doc/nyala_int1_core_layout.png build/nyala_int1_core_merged.spice

# Magic ends with status 0 after an uncaught Tcl error, so the script exits
# on its own errors and the rule also checks that a GDS came out
build/nyala_int1_core.gds: layout/nyala_int1_core.tcl | build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null \
	    >build/nyala_int1_core.magic.log 2>&1 \
	    || { tail -n 20 build/nyala_int1_core.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@, see build/nyala_int1_core.magic.log"; exit 1; }

doc/nyala_int1_core_layout.png: build/nyala_int1_core.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@

# Sign-off's own extraction, with each device's fingers merged back into one
# instance so that the core simulates about as fast as its schematic
build/nyala_int1_core_merged.spice: build/nyala_int1_core.gds layout/merge_fingers.py netlists
	signoff extract layout/extract.toml nyala_int1_core
	$(PYTHON) layout/merge_fingers.py build/extracted/nyala_int1_core.spice $@

# ----------------------------------------------------------------------------
# Combiner
# ----------------------------------------------------------------------------
# the self-checking and reset benches in Icarus
logic:
	$(PYTHON) tb/logic_bench.py

# the stock OpenROAD flow, results in build/flow
flow:
	$(PYTHON) tb/logic_flow.py

# the model's case of the combiner bench, committed with its generator
tests/cases/combiner_model.txt: tb/make_cases.py model/mash.py
	$(PYTHON) tb/make_cases.py

# Outside CI: about 5 minutes of mash_dc at tt, then its bits as the
# combiner bench's second case
combiner_mash_dc: netlists
	signoff sim signoff/nyala.toml mash_dc --corner tt --samples 0 --out build/mash_dc
	$(PYTHON) tb/mash_dc_case.py build/mash_dc/spec/mash_dc/tt/mash_dc_record.npz

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# Outside CI: the model's SNDR against input amplitude at each corner, from
# that corner's own model bench run
SWEEP         := build/sweep
SWEEP_CORNERS := tt ss_cold ff_hot

sndr_sweep: netlists build/nyala_int1_core_merged.spice
	@set -e; for corner in $(SWEEP_CORNERS); do \
	    signoff sim signoff/nyala.toml model --corner $$corner --samples 0 \
	        --out $(SWEEP)/$$corner; done
	$(PYTHON) model/sweep.py \
	    $(foreach corner,$(SWEEP_CORNERS),$(SWEEP)/$(corner)/spec/model/$(corner)/model_parameters.json) \
	    --csv $(SWEEP)/sndr_amplitude.csv --png $(SWEEP)/sndr_amplitude.png

# Outside CI: the datasheet's plots from a sign-off run folder (RUN) and the
# sweep above
RUN ?= build/signoff/nyala

plots:
	$(PYTHON) doc/plots.py $(RUN) --sweep $(SWEEP)/sndr_amplitude.csv --out doc

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: netlists
	$(PYTHON) -m pytest -q tests

sim: netlists
	signoff sim signoff/nyala.toml mash_sine --corner tt

# The configurations run side by side, each into a log of its own, and
# every verdict is printed before the target fails on any of them
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CHECK_LOGS      := build/check

check: netlists layout test
	$(PYTHON) layout/rule_check.py build/nyala_int1_core.gds --cell nyala_int1_core
	@rm -rf $(CHECK_LOGS) && mkdir -p $(CHECK_LOGS); \
	for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config started, log in $(CHECK_LOGS)/$$name.log"; \
	    { signoff run $$config >$(CHECK_LOGS)/$$name.log 2>&1; \
	      echo $$? >$(CHECK_LOGS)/$$name.status; } & \
	done; wait; \
	failed=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat $(CHECK_LOGS)/$$name.log; \
	    status=$$(cat $(CHECK_LOGS)/$$name.status 2>/dev/null || echo missing); \
	    [ "$$status" = 0 ] || failed="$$failed $$config (exit $$status)"; \
	done; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

# Outside CI: 64 cycles of mash_dc's circuit at tt, unsplit and as two
# chunks of benches/mash_chunks.py; prints the largest V1 sample difference
chunk_check: netlists
	$(PYTHON) benches/mash_chunks.py check --cycles 64

# Outside CI: 256 cycles of the -6 dBFS tone at tt with the modulator
# benches' tolerances and with a tenfold-reltol reference, side by side
# (about an hour on two threads); prints V1's difference in % of full scale
reltol_check: netlists
	$(PYTHON) benches/reltol_check.py

# Outside CI: int2 against a forced y1 pattern at tt, as a plain ngspice
# deck with its own tt header; prints which y1 pairing its step follows
ALT_Y1 := build/alt_y1
KIT    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

alt_y1: netlists
	rm -rf $(ALT_Y1) && mkdir -p $(ALT_Y1)
	cat $(NETLISTS) >$(ALT_Y1)/cells.spice
	printf '%s\n' \
	    '.lib $(KIT)/models/cornerMOSlv.lib mos_tt' \
	    '.lib $(KIT)/models/cornerRES.lib res_typ' \
	    '.lib $(KIT)/models/cornerCAP.lib cap_typ' \
	    '.option seed=1 method=gear' \
	    '.temp 27' \
	    '.param vdd=1.2' >$(ALT_Y1)/header_tt.inc
	printf '%s\n' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' \
	    $(foreach model,mosvar psp103 psp103_nqs r3_cmc,'osdi $(KIT)/osdi/$(model).osdi') \
	    >$(ALT_Y1)/.spiceinit
	{ echo '* alt_y1 at tt, 1.2 V, 27 C'; echo '.include header_tt.inc'; \
	  echo '.include cells.spice'; tail -n +2 benches/alt_y1.sp; } >$(ALT_Y1)/run.sp
	cd $(ALT_Y1) && ROOT=$(CURDIR) ngspice -b run.sp >run.log 2>&1 \
	    || { tail -n 20 run.log; echo "ngspice failed, see $(ALT_Y1)/run.log"; exit 1; }
	@if grep -iE 'timestep too small|interrupted|error' $(ALT_Y1)/run.log; then \
	    echo "ngspice stopped, see $(ALT_Y1)/run.log"; exit 1; fi
	SIGNOFF_DIR=$(ALT_Y1) $(PYTHON) benches/alt_y1_post.py

# Outside CI: the latch delays after each clock edge and the clock gaps, at
# the three corners and the fastest and slowest crossings, which set the
# combiner's input delays in flow/constraint.sdc
latch_timing: netlists
	signoff run crossings/latch_timing.toml

# Outside CI: the shortest bench of each block at the crossings of the
# supply, temperature and passive ranges; the figures land in
# build/signoff/crossings/report.json
crossings: netlists
	signoff run crossings/crossings.toml

# Outside CI: mash_dc at the three corners on a copy whose int2 y1 selects
# are tied off; transistor_cancellation must fail at each
FAULT_Y1 := build/fault_y1_select

fault_y1_select:
	rm -rf $(FAULT_Y1) && mkdir -p $(FAULT_Y1)
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(FAULT_Y1)
	cd $(FAULT_Y1) && patch -p1 <tests/faults/y1_select_tied_off.patch && $(MAKE) netlists
	cd $(FAULT_Y1) && for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/nyala.toml mash_dc --corner $$corner --samples 0; done

clean:
	rm -rf build
