PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

BUILD := build
NETLIST := $(BUILD)/netlist
SCHEMATICS := pa_seg_a pa_seg_b pa_gate_feed pa_bias_ref pa_bias_seg pa_cas_boost pa_segment pa_core
NETLISTS := $(SCHEMATICS:%=$(NETLIST)/%.spice) $(NETLIST)/pa_ctrl.spice
CONFIGS := $(wildcard signoff/*.toml)

# xschem writes its settings under HOME, which may be empty in ci
XSCHEM := HOME=$(abspath $(BUILD))/home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath circuits)'

export TMPDIR := /tmp

.DELETE_ON_ERROR:
.PHONY: all netlists setup tt check pytest signoff crossings datasheet clean layout layout_png logic flow model_records envelope

all: netlists layout

netlists: $(NETLISTS) $(NETLIST)/pa_core_lvs.spice

$(NETLIST)/%.spice: circuits/%.sch circuits/%.sym
	@mkdir -p $(NETLIST) $(BUILD)/home/.xschem
	$(XSCHEM) -o $(abspath $(NETLIST)) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; false; }

# sheets with blocks below them keep only their own subcircuit, because the leaves
# come from their own netlists and a stale copy would clash with them
HIERARCHY := pa_segment pa_core
$(HIERARCHY:%=$(NETLIST)/%.spice): $(NETLIST)/%.spice: $(SCHEMATICS:%=circuits/%.sch) $(SCHEMATICS:%=circuits/%.sym)
	@mkdir -p $(NETLIST) $(BUILD)/hier $(BUILD)/home/.xschem
	$(XSCHEM) -o $(abspath $(BUILD))/hier circuits/$*.sch
	awk '/^\.subckt /{keep = ($$2 == "$*")} keep {print} /^\.ends/{keep = 0}' $(BUILD)/hier/$*.spice > $@
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; false; }

$(BUILD)/syn/pa_ctrl.json: rtl/pa_ctrl.sv syn/synth.tcl
	@mkdir -p $(BUILD)/syn
	LIBERTY=$(LIBERTY) RTL=rtl/pa_ctrl.sv OUT=$(BUILD)/syn/pa_ctrl \
		yosys -q -e . -l $(BUILD)/syn/yosys.log -c syn/synth.tcl

$(NETLIST)/pa_ctrl.spice: $(BUILD)/syn/pa_ctrl.json syn/json2spice.py
	@mkdir -p $(NETLIST)
	$(PYTHON) syn/json2spice.py --top pa_ctrl --power VDDB --ground VSS $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(BUILD)/layout
PYTHON_EXE ?= $(PYTHON)

layout: $(LAYOUT)/pa_core.gds $(LAYOUT)/pa_core_merged.spice $(LAYOUT)/pa_paths.spice $(NETLIST)/pa_core_lvs.spice

$(LAYOUT)/pa_core.gds: layout/pa_core.tcl layout/extblock.py
	@rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pa_core.tcl . > magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(LAYOUT)/magic.log; false; }
	$(PYTHON_EXE) layout/extblock.py $@

# drawn drain and vss paths, written by the layout script beside the gds. The file is touched
# because extblock.py rewrites the gds after it, which would otherwise leave it out of date.
$(LAYOUT)/pa_paths.txt: $(LAYOUT)/pa_core.gds
	@test -s $@ || { echo "layout/pa_core.tcl wrote no $@"; false; }
	@touch $@

$(LAYOUT)/pa_paths.spice: $(LAYOUT)/pa_paths.txt layout/inductance.py
	$(PYTHON) layout/inductance.py $< $@

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

tt: netlists layout
	signoff sim signoff/pa.toml function --corner tt

pytest: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@echo "pending:"; cat signoff/pending
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

check: pytest signoff

# the reset test, and the model bench with its table swept at tt from the listed cells
logic: netlists layout
	signoff sim signoff/pa.toml logic -j 1

# the OpenROAD flow and its post-route timing, in build/flow, about 90 s of cpu
flow:
	$(PYTHON) flow/flow.py

# outside ci, about 30 minutes of cpu
CROSSING_BENCHES := iq startup function gain_high stability_high stability_low stability_kick p1db_high
CORES ?= 3

# signoff sim exits 1 on a missed row, and the target fails with it once the log is written
crossings: netlists layout
	@mkdir -p $(BUILD)
	bash -o pipefail -c 'signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j $(CORES) \
		--out $(BUILD)/signoff/crossings | tee $(BUILD)/crossings.log'

# tables, plots and the README table from a finished sign-off run; EXTRA names further run folders,
# which give only the rows and corners that RUN lacks
RUN ?= $(BUILD)/signoff/pa
EXTRA ?=

datasheet:
	@test -f $(RUN)/spec/values.csv || { echo "no finished sign-off run in $(RUN)"; false; }
	@test -f $(RUN)/cells/pa_core/flat.gds || { echo "no pa_core GDS in $(RUN)"; false; }
	$(PYTHON) doc/results.py $(RUN) $(EXTRA)
	$(PYTHON) doc/plots.py $(RUN) $(EXTRA)
	klayout -zz -r doc/layout_png.py -rd gds=$(RUN)/cells/pa_core/flat.gds -rd png=doc/pa_core_layout.png

# outside ci: fresh model tables at each corner, then the back-off, switching and ofdm records on them,
# in build/records. Every signoff sim empties the bench's run folder, so each table is copied out first.
RECORD_CORNERS := tt slow_hot
MODEL_RUN := $(BUILD)/signoff/pa.sim.model/spec/model

model_records: netlists layout
	@mkdir -p $(BUILD)/records
	@status=0; \
	for corner in $(RECORD_CORNERS); do \
		mkdir -p $(BUILD)/records/$$corner; rm -f $(BUILD)/records/$$corner/model_table.txt; \
		touch $(BUILD)/records/$$corner.start; \
		bash -o pipefail -c "signoff sim signoff/pa.toml model --corner $$corner -j 1 2>&1 | tee $(BUILD)/records/model_$$corner.log" || status=1; \
		if [ $(MODEL_RUN)/$$corner/model_table.txt -nt $(BUILD)/records/$$corner.start ]; then \
			cp -p $(MODEL_RUN)/$$corner/model_table.txt $(BUILD)/records/$$corner/; fi; \
	done; \
	for corner in $(RECORD_CORNERS); do \
		for record in backoff switching ofdm; do $(PYTHON) model/$${record}_record.py $$corner || status=1; done; \
	done; \
	$(PYTHON) doc/model_plots.py || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)

layout_png: doc/pa_core_layout.png

doc/pa_core_layout.png: $(LAYOUT)/pa_core.gds doc/layout_png.py
	klayout -zz -r doc/layout_png.py -rd gds=$< -rd png=$@

# pa_core with its own subcircuits, for layout versus schematic
$(NETLIST)/pa_core_lvs.spice: $(SCHEMATICS:%=$(NETLIST)/%.spice)
	cat $^ > $@

# magic extracts every finger as its own device; the benches run on the merged netlist
$(LAYOUT)/pa_core_merged.spice: $(LAYOUT)/pa_core.gds layout/extract.tcl layout/merge_fingers.py $(NETLIST)/pa_core.spice
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > extract.log 2>&1 < /dev/null
	$(PYTHON) layout/merge_fingers.py --ports $(NETLIST)/pa_core.spice $(LAYOUT)/pa_core_fingers.spice $@

# outside ci: the cascode gate's attack and release and the bias nodes' impedance, in build/signoff/envelope
envelope: netlists layout
	signoff sim benches/envelope.toml envelope bias_nodes -j 3 --out $(BUILD)/signoff/envelope
