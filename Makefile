CELLS := lna_cg lna_cs lna_sum lna_trim lna_core lna_buf lna_bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/lvs/lna_core.spice
CORE_PARTS := $(foreach cell,lna_cg lna_cs lna_sum lna_trim,cells/$(cell).sch cells/$(cell).sym)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON := build/venv/bin/python
PACKAGES := numpy scipy scikit-rf pytest matplotlib klayout
BENCHES := hg lp model tran iip3 trim pins_open replicas budget budget_lp blk_cg blk_cs blk_sum blk_buf blk_bias blk_trim
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
CROSSINGS := ss_cold_rlow,ss_hot_rlow,ff_cold_rhigh,ff_hot_rhigh,ff_hot_lowv
CROSSING_BENCHES := hg lp replicas blk_cg blk_cs blk_sum blk_buf blk_bias blk_trim trim
RUN ?= build/signoff/peak_null
CODE ?= model

.PHONY: all venv netlists layout picture rules test signoff tt corners crossings records peaking budget plots datasheet datasheet-tables clean

all: venv netlists

# The benches and tests run on this environment's Python; signoff's bench commands name it too.
venv: build/venv/installed

build/venv/installed:
	/usr/bin/python3 -m venv build/venv
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

netlists: $(NETLISTS)

# xschem comments out the top .subckt and .ends lines; they are restored so
# that the decks and the top level can instantiate each cell.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o $(@D) $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

build/netlist/lna_core.spice: $(CORE_PARTS)

# The LVS netlist leaves out the estimated wire loads (lvs_ignore=open).
build/netlist/lvs/lna_core.spice: cells/lna_core.sch $(CORE_PARTS)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o $(@D) $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt lna_core' $@ || { echo "$@: no .subckt lna_core"; rm -f $@; exit 1; }
	@! grep -q '^C' $@ || { echo "$@: wire loads left in the LVS netlist"; rm -f $@; exit 1; }

# The core's layout is drawn by its Magic script; nothing of it is committed.
layout: build/layout/lna_core.gds

build/layout/lna_core.gds: $(wildcard layout/*.tcl) layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lna_core.tcl </dev/null
	@test -s $@ || { echo "$@: Magic wrote no layout"; exit 1; }
	klayout -zz -rd gds=$@ -r layout/extblock.py

# Our own measure of LU.b and the wide-metal spacing rules, beside the kit's deck.
rules: venv layout
	$(PYTHON) -m peaknull.rules build/layout/lna_core.gds

# The layout's picture in doc/, drawn from the built layout.
picture: layout
	klayout -zz -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core.png \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r layout/picture.py

test: venv netlists
	$(PYTHON) -m pytest -q tests

signoff: venv netlists layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

tt: venv netlists layout
	@missed=""; for bench in $(BENCHES); do echo "== $$bench (tt, extracted core)"; \
		signoff sim signoff/peak_null.toml $$bench --corner tt || missed="$$missed $$bench"; done; \
	if [ -n "$$missed" ]; then echo "make tt: a row missed or a run failed in:$$missed"; exit 1; fi

corners: venv netlists layout
	@missed=""; for corner in $(CORNERS); do for bench in $(BENCHES); do echo "== $$bench ($$corner, extracted core)"; \
		signoff sim signoff/peak_null.toml $$bench --corner $$corner --samples 0 || missed="$$missed $$bench@$$corner"; \
		done; done; \
	if [ -n "$$missed" ]; then echo "make corners: a row missed or a run failed in:$$missed"; exit 1; fi

# Outside CI: every block bench and hg and lp once at each crossing, typed out as doc/crossings.md.
crossings: venv netlists layout
	rm -rf build/crossings
	signoff sim benches/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 8 \
		--out build/crossings; status=$$?; \
	$(PYTHON) -m peaknull.crossings build/crossings/spec/values.csv --command "make crossings" && exit $$status

# Outside CI: the model's S21 and noise figure by code at the five corners, its IIP3 and compression at tt
# beside the transistors' two tones, and Touchstone files with noise parameters of the extracted core at
# the model's code (CODE=N for another), typed out as doc/records.md.
records: venv netlists layout
	rm -rf build/records build/records_tt
	signoff sim benches/records/records.toml model_records touchstone_hg touchstone_lp -D code=$(CODE) \
		--corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 4 --out build/records; status=$$?; \
	signoff sim benches/records/records.toml distortion iip3 --corner tt --samples 0 -j 2 \
		--out build/records_tt || status=1; \
	mkdir -p build/records/touchstone && cp build/records/spec/touchstone_*/*/*.s2p build/records/touchstone/; \
	cp -r build/records_tt/spec/distortion build/records_tt/spec/iip3 build/records/spec/; \
	$(PYTHON) -m peaknull.records_doc build/records --command "make records" > build/records/records.md \
		&& mv build/records/records.md doc/records.md && exit $$status

# Outside CI: hg and lp at ss_hot and ff_cold with each peaking inductor 10% low and high.
peaking: venv netlists layout
	bash benches/peaking.sh

budget: venv netlists layout
	signoff sim signoff/peak_null.toml budget --corner tt
	signoff sim signoff/peak_null.toml budget_lp --corner tt
	$(PYTHON) -m peaknull.budget_doc build/signoff/peak_null.sim.budget/spec/budget/tt/command.log \
		build/signoff/peak_null.sim.budget_lp/spec/budget_lp/tt/command.log

# Both read a finished sign-off run, the one of make signoff unless RUN names another folder.
plots: venv picture
	$(PYTHON) -m peaknull.plots $(RUN)

# The datasheet's tables, rewritten in place between their markers
datasheet: venv
	$(PYTHON) -m peaknull.datasheet $(RUN) --fill doc/datasheet.md

datasheet-tables: venv
	$(PYTHON) -m peaknull.datasheet $(RUN)

clean:
	rm -rf build
