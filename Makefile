CELLS := lna_cg lna_cs lna_sum lna_trim lna_buf lna_bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := hg lp tran iip3 trim pins_open budget budget_lp blk_cg blk_cs blk_sum blk_buf blk_bias blk_trim
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: all netlists test signoff tt corners budget plots clean

all: netlists

netlists: $(NETLISTS)

# xschem comments out the top .subckt and .ends lines; they are restored so
# that the decks and the top level can instantiate each cell.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

test: netlists
	python3 -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

tt: netlists
	@for bench in $(BENCHES); do echo "== $$bench (tt, schematic)"; signoff sim signoff/peak_null.toml $$bench --corner tt || exit 1; done

corners: netlists
	@for corner in $(CORNERS); do for bench in $(BENCHES); do echo "== $$bench ($$corner, schematic)"; \
		signoff sim signoff/peak_null.toml $$bench --corner $$corner --samples 0 || exit 1; done; done

budget: netlists
	signoff sim signoff/peak_null.toml budget --corner tt
	signoff sim signoff/peak_null.toml budget_lp --corner tt
	python3 -m peaknull.budget_doc build/signoff/peak_null.sim.budget/spec/budget/tt/command.log \
		build/signoff/peak_null.sim.budget_lp/spec/budget_lp/tt/command.log

# Run after make signoff, whose hg and lp folders it reads.
plots:
	python3 -m peaknull.plots build/signoff/peak_null/spec/hg/tt build/signoff/peak_null/spec/lp/tt

clean:
	rm -rf build
