# ------------------------------------------------------------------------------
# Makefile -- builds, tests and signs off the kerpa macro
# ------------------------------------------------------------------------------
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
STDCELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
               $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES     := kerpa_driver kerpa_pa kerpa_bias kerpa_pdn
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)
export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all netlists seq layout pex model records wakeup-check stepchange-corners layout-png tables test logic flow calc-check calc-grid typ plots signoff clean

all: netlists seq layout pex model

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
netlists: $(NETLISTS) build/netlist/kerpa_core.spice

# the core as one file, for its own configuration
build/netlist/kerpa_core.spice: netlist/kerpa_core.spice build/xschem/kerpa_driver.spice build/xschem/kerpa_pa.spice
	@mkdir -p build/netlist
	cat $^ > $@

# xschem needs its user folder, and runs started in the same second need the
# in-memory undo to avoid a cut-off netlist.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem gave no .subckt $* in $@"; exit 1; }

# ------------------------------------------------------------------------------
# Drawn leaves
# ------------------------------------------------------------------------------
DRAWN     := $(basename $(notdir $(wildcard layout/kerpa_*.tcl)))
RESISTIVE := kerpa_core kerpa_bias

# the schematic that each extraction takes its port order from
build/pex/kerpa_core.spice: build/netlist/kerpa_core.spice
build/pex/kerpa_bias.spice: build/xschem/kerpa_bias.spice
build/pex/kerpa_pdn.spice:  build/xschem/kerpa_pdn.spice

layout: $(DRAWN:%=build/layout/%.gds)

# Each leaf is drawn in a folder of its own, because the kit's device cells
# keep one name in every leaf. Magic ends without an error status when the
# script fails, so the GDS is removed first and its absence is the failure.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/resistor_layers.py
	rm -rf build/layout/$* $@
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl \
	    < /dev/null > magic.log 2>&1
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "magic wrote no $*.gds"; exit 1; }
	mv build/layout/$*/$*.gds $@
	$(if $(filter $*,$(RESISTIVE)),klayout -zz -rd gds=$@ -r layout/resistor_layers.py)

# the extraction that the sign-off simulates: Magic's, with the fingers of
# each device merged into one instance
pex: $(DRAWN:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.gds layout/extract.tcl
	rm -rf build/pex/$* $@
	@mkdir -p build/pex/$*
	cd build/pex/$* && CELL=$* SCHEMATIC=../../../$(filter build/netlist/% build/xschem/%,$^) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/extract.tcl < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 build/pex/$*/magic.log; echo "magic wrote no $@"; exit 1; }

layout-png: $(DRAWN:%=build/layout/%.gds) layout/layout_png.py
	for cell in $(DRAWN); do \
	    klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/layout_png.py || exit 1; \
	done

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------
seq: build/seq/kerpa_seq.vvp build/seq/kerpa_seq_gates.spice

build/seq/kerpa_seq.vvp: rtl/kerpa_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ $<

build/seq/kerpa_seq_gates.json: rtl/kerpa_seq.sv flow/synth_seq.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c flow/synth_seq.tcl

build/seq/kerpa_seq_gates.spice: build/seq/kerpa_seq_gates.json tcl/gates_to_spice.tcl
	tclsh tcl/gates_to_spice.tcl $< kerpa_seq $(STDCELLS) $@

# the sequencer through the stock ORFS flow, in build/flow
flow:
	tclsh flow/run_flow.tcl

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------
model: build/model/kerpa_pa.osdi

build/model/kerpa_pa.osdi: model/kerpa_pa.va
	@mkdir -p build/model
	openvaf $< -o $@

# Long records on the model, fitted by one model bench run a corner: drive
# from -20 to +3 dBm, the band, and the wake-up with RF to 10 us after EN
RECORDS := build/records
MODEL_RUN = $(RECORDS)/model_$(1)/spec/model/$(1)

records: all
	@for corner in $(CORNERS); do \
	    signoff sim signoff/kerpa.toml model --corner $$corner --out $(RECORDS)/model_$$corner || exit 1; \
	    tclsh model/model_records.tcl sweep $(RECORDS)/model_$$corner/spec/model/$$corner $(RECORDS)/$$corner || exit 1; \
	done
	tclsh model/model_records.tcl table $(RECORDS) $(CORNERS) > doc/records.rst
	gnuplot -e "records='$(RECORDS)'" doc/records.gp

# one transistor run of the same wake-up at typ against the model, to 2.6 us
wakeup-check: all
	@test -d $(call MODEL_RUN,typ) || signoff sim signoff/kerpa.toml model --corner typ --out $(RECORDS)/model_typ
	tclsh model/wakeup_rf.tcl transistor $(call MODEL_RUN,typ) $(RECORDS)/wakeup_rf/transistor
	tclsh model/wakeup_rf.tcl model $(call MODEL_RUN,typ) $(RECORDS)/wakeup_rf/model 10.15e-6
	tclsh model/wakeup_rf.tcl compare $(RECORDS)/wakeup_rf | tee $(RECORDS)/wakeup_rf/figures.txt
	gnuplot -e "wake='$(RECORDS)/wakeup_rf'" doc/wakeup_rf.gp

# ------------------------------------------------------------------------------
# Sizing tables and the calculator check
# ------------------------------------------------------------------------------
CORNERS := typ slow_cold slow_hot fast_hot
POINTS  := $(CORNERS) xing_hi_lo xing_lo_hi
DEVICE_TABLES := $(CORNERS:%=build/tables/.device_%)
DRIVER_TABLES := $(POINTS:%=build/tables/.driver_%)

# each corner and supply point is one job, so make -j runs them side by side
tables: $(DRIVER_TABLES)

$(DEVICE_TABLES): build/tables/.device_%: sizing/characterize.tcl sizing/stage_deck.tcl signoff/kerpa.limits.toml
	tclsh sizing/characterize.tcl $*
	@touch $@

# the driver tables load the real driver with M1 in its stack on the real
# network, at the bias that the calculator sets
$(DRIVER_TABLES): build/tables/.driver_%: $(DEVICE_TABLES) sizing/characterize_driver.tcl sizing/calculator.tcl \
		bench/inc/network.inc bench/inc/sources.inc build/xschem/kerpa_driver.spice build/xschem/kerpa_pa.spice
	tclsh sizing/characterize_driver.tcl $*
	@touch $@

calc-check: tables
	tclsh sizing/calc_check.tcl

calc-grid: tables
	tclsh sizing/calculator.tcl grid

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test:
	tclsh tests/all.tcl

# the same bench on the RTL and on the synthesised netlist; each prints its
# failures, and both are judged
logic: build/seq/kerpa_seq_tb.vvp build/seq/kerpa_seq_gates_tb.vvp
	vvp -n build/seq/kerpa_seq_tb.vvp
	vvp -n build/seq/kerpa_seq_gates_tb.vvp

build/seq/kerpa_seq_tb.vvp: rtl/kerpa_seq.sv bench/kerpa_seq_tb.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ $^

# the kit's cell models carry timing checks that Icarus cannot read, so
# they are compiled without specify blocks
build/seq/kerpa_seq_gates_tb.vvp: build/seq/kerpa_seq_gates.json bench/kerpa_seq_tb.sv
	iverilog -g2012 -gno-specify -o $@ $(CELL_MODELS) build/seq/kerpa_seq_gates.v bench/kerpa_seq_tb.sv \
	    2> build/seq/gates_tb.log || { cat build/seq/gates_tb.log; exit 1; }

# ------------------------------------------------------------------------------
# Whole circuit at typical, and sign-off
# ------------------------------------------------------------------------------
typ: all
	signoff sim signoff/kerpa.toml top --corner typ

# datasheet plots from the last typ runs of top and pa
TOP_TYP := build/signoff/kerpa.sim.top/spec/top/typ/wake/top.txt
PA_TYP  := build/signoff/kerpa.sim.pa/spec/pa/typ/pa.txt
plots:
	@test -f $(TOP_TYP) -a -f $(PA_TYP) || { echo "run make typ and signoff sim signoff/kerpa.toml pa --corner typ first"; exit 1; }
	gnuplot -e "top='$(TOP_TYP)'; pa='$(PA_TYP)'" doc/plots.gp

# code changes at the corners that the sign-off leaves to fast_hot, side by
# side; each prints its figures and keeps its run folder
stepchange-corners: all
	@for corner in typ slow_cold slow_hot; do \
	    signoff sim signoff/kerpa.toml stepchange --corner $$corner --out build/stepchange/$$corner \
	        > build/stepchange_$$corner.log 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	grep -h '^stepchange ' build/stepchange_*.log; exit $$status

signoff: all
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
