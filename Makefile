SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test deps layout extract unit model-check signoff pending plots tables settling clean

# the table is printed even when a row is missed, and the exit status is the bench's
sim: deps extract
	$(SIGNOFF) sim signoff/vco.toml tune --corner tt --out build/sim; status=$$?; \
	tclsh scripts/tune_table.tcl build/sim/spec/tune/tt && exit $$status

test: deps extract unit signoff pending

deps:
	@command -v tclsh >/dev/null || (apt-get update && apt-get install -y tcl)
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }

layout: build/layout/vco_core.gds build/layout/vco_bias.gds

CORE_SCRIPTS := $(filter-out layout/vco_bias.tcl,$(wildcard layout/*.tcl))

build/layout/vco_core.gds: $(CORE_SCRIPTS)
	@command -v magic >/dev/null || { echo "magic is missing"; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }

build/layout/vco_bias.gds: layout/draw.tcl layout/vco_bias.tcl
	@command -v magic >/dev/null || { echo "magic is missing"; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_bias.tcl > build/layout/magic_bias.log 2>&1 || { tail -20 build/layout/magic_bias.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/magic_bias.log; exit 1; }

# flat capacitance-only netlists, fingers joined back into their devices
extract: build/extracted/vco_core_merged.spice build/extracted/vco_bias_merged.spice

build/extracted/vco_core_merged.spice: build/layout/vco_core.gds cells/vco_core.spice cells/vco_gm.spice cells/vco_var.spice cells/vco_bank.spice cells/vco_amp.spice scripts/merge_fingers.tcl
	$(SIGNOFF) extract signoff/vco_core.toml
	tclsh scripts/merge_fingers.tcl build/extracted/vco_core.spice $@

build/extracted/vco_bias_merged.spice: build/layout/vco_bias.gds cells/vco_bias.spice scripts/merge_fingers.tcl
	$(SIGNOFF) extract signoff/vco_bias.toml
	tclsh scripts/merge_fingers.tcl build/extracted/vco_bias.spice $@

unit: model-check
	tclsh tests/all.tcl

# the model on its known-answer tables
model-check:
	@command -v iverilog >/dev/null || { echo "iverilog is missing"; exit 1; }
	mkdir -p build/model
	iverilog -g2012 -o build/model/vco_model_tb.vvp tests/cases/vco_fit_known.sv model/vco.sv model/vco_meter.sv model/vco_model_tb.sv
	vvp -n build/model/vco_model_tb.vvp

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# datasheet figures from the run folders of a whole run, never in CI
PLOT_RUNS ?= build/signoff/vco/spec

plots: build/layout/vco_core.gds
	@command -v tclsh >/dev/null || (apt-get update && apt-get install -y tcl)
	@command -v gnuplot >/dev/null || (apt-get update && apt-get install -y gnuplot-nox)
	@command -v klayout >/dev/null || { echo "klayout is missing"; exit 1; }
	tclsh scripts/plots.tcl $(PLOT_RUNS)

# band settling at every corner, outside CI: about 10 minutes of one core per corner
SETTLING_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

settling: deps extract
	@for corner in $(SETTLING_CORNERS); do \
		$(SIGNOFF) sim signoff/vco.toml bandstep --corner $$corner -j 1 --out build/settling/$$corner || exit 1; \
	done

# the datasheet's tables, from the same run folders
tables:
	tclsh scripts/datasheet_tables.tcl $(PLOT_RUNS) doc/tables build/settling

clean:
	rm -rf build

# settled integrator voltages of the regulated benches, outside CI: about 7 minutes of one core
# per band code (eight at each main corner, two at each crossing, band 0 at tt at -40 and 85 C, where
# the tail bench's mismatch rows run) and per rail point of the rails bench (codes 8 to 11 at each
# main corner), one run per code so that make -j runs them side by side;
# SETTLE_FLAGS=--schematic runs the schematics. A run is named config+corner+code+temperature
SETTLE_MAIN := tt ss_cold ss_hot ff_cold ff_hot
SETTLE_CROSSINGS := ss_cold_hv ff_hot_lv ff_rc_high_cold ff_rc_high_hot ss_rc_low_cold ss_rc_low_hot sf fs
SETTLE_FLAGS ?=
SETTLE_RUNS := $(foreach corner,$(SETTLE_MAIN),$(foreach code,0 1 2 3 4 5 6 7 8 9 10 11,vco+$(corner)+$(code)+nominal)) \
	$(foreach corner,$(SETTLE_CROSSINGS),$(foreach code,0 7,vco_crossings+$(corner)+$(code)+nominal)) \
	vco+tt+0+-40 vco+tt+0+85

.PHONY: settle-table

settle-table: $(foreach run,$(SETTLE_RUNS),build/settle/$(run).done)
	tclsh scripts/settle_table.tcl benches/integrator_ic.inc $(foreach run,$(SETTLE_RUNS),build/settle/$(run)/spec/settle/*/)

build/settle/%.done: build/extracted/vco_core_merged.spice build/extracted/vco_bias_merged.spice benches/settle.sp | deps
	@mkdir -p build/settle
	@set -- $(subst +, ,$*); \
	at="--at only_code=$$3"; \
	if [ "$$4" != nominal ]; then at="--at temp=$$4 $$at"; fi; \
	$(SIGNOFF) sim signoff/$$1.toml settle --corner $$2 $$at -j 1 $(SETTLE_FLAGS) --out build/settle/$* > build/settle/$*.log 2>&1 \
		|| { tail -5 build/settle/$*.log; exit 1; }
	@touch $@

# the loop after a band change and the restart from the floor, outside CI: about 30 minutes
# of one core per corner
LOOPSTEP_CORNERS := tt ss_hot ff_cold

.PHONY: loopstep-long

loopstep-long: deps extract
	@for corner in $(LOOPSTEP_CORNERS); do \
		$(SIGNOFF) sim signoff/vco.toml loopstep_long --corner $$corner -j 1 --out build/loopstep/$$corner || exit 1; \
	done
