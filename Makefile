CELLS := lna_core band_switch band_driver bias_trim
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
PYTHON := python3
CORNER := typ
export PDK := ihp-sg13g2
LAYOUT_CELLS := lna_core band_switch
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all deps netlists drawing layout rf bench networks resistance test signoff pending datasheet em clean

all: rf

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build $(HOME)/.xschem
	@touch $@

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# each drawing script runs in its own folder and leaves CELL.gds, its .mag files, straps.txt
# and density.txt there; the strap estimates are printed beside their solves, and every DC path
# must stay within the current-density limits of the kit
drawing: $(LAYOUT_CELLS:%=build/layout/%/done)
	$(PYTHON) layout/straps.py
	$(PYTHON_EXE) layout/density.py

# doc/inductance.md must be solved from the drawing just made, with every solved figure and
# coupling carried in spice/budgets.spice
# The benches and make em take the drawing alone, since this check fails after every change
# of a drawing until make em has solved it again.
layout: drawing
	$(PYTHON_EXE) layout/inductance.py

build/layout/%/done: layout/%.tcl layout/drawing.tcl layout/kit_cells.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	@mkdir -p $(@D)
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	@test -s $(@D)/$*.gds || { echo "no $*.gds written"; exit 1; }
	@touch $@

# trim search and S-parameters at one corner
rf: deps netlists drawing
	signoff sim signoff/swelna.toml rf --corner $(CORNER)

# any other bench at one corner: make bench BENCH=switch CORNER=slow_hot
bench: deps netlists drawing
	signoff sim signoff/swelna.toml $(BENCH) --corner $(CORNER)

# re-tune of the networks on the extracted core: measure the core at each of CORNERS, search
# the network values for ROUNDS rounds, write spice/networks.spice, then run the rf bench at
# every corner of CONFIRM_CORNERS; values that miss a locked row, or whose run fails, are
# replaced by the previous ones
CORNERS := typ slow_hot fast_cold
CONFIRM_CORNERS := typ slow_hot slow_cold fast_cold
ROUNDS := 12
NETWORKS_JOBS := 3
empty :=
comma := ,
corner_list = $(subst $(empty) $(empty),$(comma),$(strip $(1)))

networks: deps netlists drawing
	rm -rf build/networks/measure build/networks/confirm $(CORNERS:%=build/networks/%)
	signoff sim signoff/swelna.toml networks --corner $(call corner_list,$(CORNERS)) --samples 0 \
		-j $(NETWORKS_JOBS) --out build/networks/measure
	$(PYTHON) -m swelna_rf.networks search --rounds $(ROUNDS) $(CORNERS)
	signoff sim signoff/swelna.toml rf --corner $(call corner_list,$(CONFIRM_CORNERS)) --samples 0 \
		-j $(NETWORKS_JOBS) --out build/networks/confirm || echo "an rf bench run failed; confirm counts it as a miss"
	$(PYTHON) -m swelna_rf.networks confirm $(CONFIRM_CORNERS)

# operating point with lna_core extracted with wire and via resistance, outside CI
resistance: deps netlists drawing
	signoff sim benches/resistance.toml dc --corner $(CORNER)

test: deps netlists
	$(PYTHON) -m pytest -q tests

signoff: deps netlists layout
	for config in signoff/band_switch.toml signoff/lna_core.toml signoff/swelna.toml; do signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

# datasheet from a finished sign-off run, named by LABEL, for example
# make datasheet LABEL="signoff run of signoff/swelna.toml at revision abc1234"
RUN ?= build/signoff

datasheet: deps
	@test -n "$(LABEL)" || { echo "LABEL must name the sign-off run in $(RUN)"; exit 1; }
	$(PYTHON) -m swelna_rf.datasheet --run $(RUN) --label "$(LABEL)"

# inductance of every loop of layout/loops from Palace solves, into doc/inductance.md
# Outside CI: the solves took 34 minutes on 3 processes on a loaded machine.
EM_PYTHON := python3.11

build/em/venv/done: layout/em_requirements.txt
	rm -rf build/em/venv
	$(EM_PYTHON) -m venv build/em/venv
	build/em/venv/bin/pip install -q -r layout/em_requirements.txt
	@touch $@

em: drawing build/em/venv/done
	build/em/venv/bin/python layout/em.py --np 3

clean:
	rm -rf build
