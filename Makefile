# sicflicker
SHELL := bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias opamp_in opamp_out gain_network diff_network trim_dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists flicker test sim check pending clean

all: netlists flicker

# xschem netlists of the leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@test -s $@

clean:
	rm -rf build
