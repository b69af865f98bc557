XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlists
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@

.PHONY: test zin supply weights
test:
	python3 -m pytest -q tests

zin: netlists
	signoff sim signoff/odenic.toml zin --corner tt

supply: netlists
	signoff sim signoff/odenic.toml supply --corner ff_hot

weights: netlists
	signoff sim signoff/odenic.toml weights --corner tt,ss_cold,ff_hot
