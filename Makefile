# sicflicker
SHELL := bash
PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias opamp_in opamp_out gain_network diff_network trim_dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_027C_1v80
BENCHES := function noise offset gain ac cmrr supply loop startup trim
# block benches of blocks.toml; the drawn blocks' own benches belong to signoff/ina.toml
DRAWN_BENCHES := opamp_in_gain gain_network_ratio input_stage_gain opamp_out_gain diff_network_ratio bias_core \
	trim_dac_ends ina_gain
BLOCK_BENCHES := $(filter-out $(DRAWN_BENCHES),$(basename $(notdir $(wildcard bench/block/*.sp))))
CORNER ?= $(TYPICAL)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := opamp_in gain_network input_stage opamp_out diff_network bias trim_dac ina

.PHONY: all deps netlists layout model picture plots flicker test sim blocks headroom crossings signoff check pending clean

all: netlists model flicker

# Python packages that the product code imports
deps:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy

# xschem netlists of the leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@test -s $@

# Verilog-A model, compiled by OpenVAF for ngspice
model: build/model/ina.osdi

build/model/ina.osdi: model/ina.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Magic layouts, each built in a folder of its own from its script
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@rm -rf build/layout/$* $@ && mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "layout: $* was not written"; exit 1; }
	cp build/layout/$*/$*.gds $@

build/layout/opamp_in.gds build/layout/opamp_out.gds: layout/amplifier.tcl
build/layout/input_stage.gds: build/layout/opamp_in.gds build/layout/gain_network.gds
build/layout/ina.gds: build/layout/input_stage.gds build/layout/opamp_out.gds build/layout/diff_network.gds \
	build/layout/bias.gds build/layout/trim_dac.gds

# LEF abstract of the macro, which Magic writes beside its GDS
build/layout/ina.lef: build/layout/ina.gds
	@test -s build/layout/ina/ina.lef || { echo "layout: ina.lef was not written"; exit 1; }
	cp build/layout/ina/ina.lef $@

# LVS sources of the drawn SPICE levels: each without its wire estimates, its subcircuits from the
# cells that the analog configuration lists
build/lvs/%.spice: spice/%.spice
	@mkdir -p $(@D)
	{ echo "* written by make from $<, wire estimates and includes left out"; \
	  grep -v -i -e '^Cw' -e '^\* wire estimates' -e '^\* estimated load' -e '^\.include' $<; } > $@

LVS_SOURCES := build/lvs/input_stage.spice build/lvs/ina.spice

# pictures of the drawn input stage and of the whole macro for the documents
picture: build/layout/input_stage.gds build/layout/ina.gds
	$(PYTHON_EXE) layout/picture.py build/layout/input_stage.gds doc/input_stage.png --width 900
	$(PYTHON_EXE) layout/picture.py build/layout/ina.gds doc/ina.png --width 900

# datasheet curves from the benches' own output, about 6 minutes on three cores
plots: netlists layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

# flicker coefficients and device sizing at 125 C
flicker: deps
	$(PYTHON) -m flicker all --out build/flicker

# unit tests of the product code
test: deps model
	$(PYTHON) -m unittest discover -s tests -v

# whole amplifier at the typical corner, no mismatch
sim: netlists
	signoff sim signoff/sicflicker.toml $(BENCHES) --corner $(TYPICAL) --samples 0

# each leaf cell alone on its block benches, at one corner (make blocks CORNER=ss_n40C_1v70)
blocks: netlists
	signoff sim bench/block/blocks.toml $(BLOCK_BENCHES) --corner $(CORNER) --schematic --out build/blocks

# headroom window at the two crossings of the architecture (its corners carry the vcm ends)
headroom: netlists
	signoff sim signoff/sicflicker.toml headroom --corner ss_n40C_1v70,ff_125C_1v90 --samples 0 --out build/headroom

# shortest bench of each block and the whole circuit's function, loop, headroom and cmrr benches
# at the crossings, on the schematics. Every bench runs, and the target fails at the end if one did.
CROSSINGS := ss_n40C_1v70,ff_125C_1v70_rclow,ss_n40C_1v70_rclow,ff_125C_1v90_rchigh
CROSSING_BENCHES := bias_op opamp_in_dc opamp_out_dc trim_dac_noise

crossings: netlists
	@status=0; \
	echo "crossings: block benches at $(CROSSINGS)"; \
	signoff sim bench/block/blocks.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --schematic --samples 0 -j 3 --out build/crossings/blocks || status=1; \
	echo "crossings: function, loop and headroom at vcm 0.4 and 0.65 V"; \
	signoff sim bench/block/blocks.toml function loop headroom --corner $(CROSSINGS) --at vcm=0.4,0.65 --schematic --samples 0 -j 3 --out build/crossings/whole || status=1; \
	echo "crossings: cmrr over the input common-mode range"; \
	signoff sim bench/block/blocks.toml cmrr --corner $(CROSSINGS) --schematic --samples 0 -j 3 --out build/crossings/cmrr || status=1; \
	if [ $$status -ne 0 ]; then echo "crossings: a bench failed, see build/crossings"; fi; \
	exit $$status

# long records on the model
RECORD_CORNERS := tt_027C_1v80,ss_n40C_1v70,ff_125C_1v90
RECORD_CARD_INPUTS := build/model/ina.osdi bench/model.py model/parameters.py $(wildcard bench/model/*) \
	bench/fixture.spice $(wildcard spice/*.spice) $(NETLISTS) $(LAYOUTS:%=build/layout/%.gds)

# run a record with its progress, failure and wall time kept in build/records/NAME.log
define record
	@mkdir -p build/records; start=$$(date +%s); \
	{ $(2); } 2>&1 | tee build/records/$(1).log; status=$${PIPESTATUS[0]}; \
	echo "$@: wall time $$(( $$(date +%s) - start )) s, exit status $$status" | tee -a build/records/$(1).log; \
	exit $$status
endef

.PHONY: records records-test records-cards records-linearity records-noise records-trim

# every record, each run even when another fails
records: model build/records/cards.done
	@status=0; \
	for target in records-test records-linearity records-noise records-trim; do $(MAKE) --no-print-directory $$target || status=1; done; \
	if [ $$status -ne 0 ]; then echo "records: a record failed, see build/records/*.log"; fi; \
	exit $$status

# unit tests of the records' measurements
records-test: deps
	$(PYTHON) -m unittest tests.test_records -v

# model cards at the three corners, fitted by the model bench
records-cards: build/records/cards.done

build/records/cards.done: $(RECORD_CARD_INPUTS)
	$(call record,card,rm -rf build/records/card $@ && \
		signoff sim signoff/sicflicker.toml model --corner $(RECORD_CORNERS) --samples 0 -j 3 --out build/records/card && touch $@)

# full-scale linearity on the model, checked against the transistors at typical
records-linearity: model build/records/cards.done
	$(call record,linearity,status=0; rm -rf build/records/linearity_transistors; \
		signoff sim signoff/sicflicker.toml linearity --corner $(TYPICAL) --samples 0 --out build/records/linearity_transistors || status=1; \
		$(PYTHON) records/linearity.py || status=1; exit $$status)

# peak-to-peak noise from 0.1 Hz to 10 Hz, a seeded record through the model
records-noise: model build/records/cards.done
	$(call record,lf_noise,$(PYTHON) records/lf_noise.py)

# correction and residual offset at every trim code
records-trim: model build/records/cards.done
	$(call record,trim_codes,$(PYTHON) records/trim_codes.py)

# every configuration, whole
signoff: netlists layout build/layout/ina.lef model $(LVS_SOURCES)
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"; grep -v -e '^#' -e '^$$' signoff/pending || echo "none"

check: netlists layout model flicker test signoff pending

clean:
	rm -rf build
