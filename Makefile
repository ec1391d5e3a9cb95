SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := slow_cold slow_hot fast_cold fast_hot

.PHONY: tune test tcltest signoff pending corners ft c1 noise model

# The curve is printed even when a row is missed, and make still fails then.
TUNE_LOG := build/signoff/vco.sim.tune/spec/tune/tt/run.log

tune: layout model
	@status=0; $(SIGNOFF) sim signoff/vco.toml tune --corner tt || status=$$?; \
	    tclsh measure/runlog.tcl table $(TUNE_LOG) && exit $$status

test: tcltest signoff pending

tcltest:
	tclsh tests/all.tcl

# SIGNOFF OPEN passes while every miss stands in signoff/pending
signoff: layout model
	@mkdir -p build
	@for config in $(CONFIGS); do \
	    log=build/$$(basename $$config .toml).signoff.log; \
	    $(SIGNOFF) run $$config | tee $$log; \
	    tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

corners: layout
	@for corner in $(CORNERS); do \
	    $(SIGNOFF) sim signoff/vco.toml tune --corner $$corner; \
	done

ft c1 noise: layout
	$(SIGNOFF) sim signoff/vco.toml $@ --corner tt

# LAYOUT
# vco_core is drawn by a Magic script; the GDS and the schematic that LVS reads stay under build/
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CELLS := cells/vco_core.sp cells/colpitts_core.sp cells/varactor.sp cells/tail_mirror.sp

.PHONY: layout
layout: build/layout/vco_core.gds build/layout/vco_core.sp build/layout/vco_core.spice

build/layout/vco_core.gds: layout/vco_core.tcl layout/extblock.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/vco_core.tcl raw.gds > magic.log 2>&1
	klayout -b -r layout/extblock.py -rd source=build/layout/raw.gds -rd target=$@

# the netlist that the benches simulate: Magic's extraction with the MOS fingers joined
build/layout/vco_core.spice: build/layout/vco_core.gds build/layout/vco_core.sp layout/merge_fingers.tcl
	$(SIGNOFF) extract signoff/core.toml vco_core -D extracted= --out build/layout/extract --to build/layout/magic
	tclsh layout/merge_fingers.tcl build/layout/magic/vco_core.spice build/layout/vco_core.sp > $@

# the LVS schematic: vco_core with its children in one file
build/layout/vco_core.sp: $(CORE_CELLS)
	@mkdir -p build/layout
	cat $(CORE_CELLS) > $@

# PICTURE
doc/vco_core.png: build/layout/vco_core.gds layout/picture.py
	klayout -b -r layout/picture.py -rd gds=$< -rd png=$@ -rd width=900 -rd height=480 \
	    -rd props=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: picture
picture: doc/vco_core.png

# TANK MODEL
model: build/model/tank.osdi

build/model/tank.osdi: model/tank.va
	@mkdir -p build/model
	openvaf $< -o $@

# PLOTS
# Drawn by gnuplot (Debian's gnuplot-nox) from the output of `signoff run signoff/vco.toml`.
# STARTUP_RUN can name another startup run folder, such as one of `signoff sim`.
SPEC_RUN ?= build/signoff/vco/spec
STARTUP_RUN ?= $(SPEC_RUN)/startup/tt
TUNE_LOGS := $(foreach corner,tt $(CORNERS),$(SPEC_RUN)/tune/$(corner)/run.log)
PLOT_SCRIPTS := measure/runlog.tcl plots/style.gp

.PHONY: plots
plots: doc/tuning.png doc/pout.png doc/kvco.png doc/startup.png

%/run.log:
	@echo "no $@: run 'signoff run signoff/vco.toml' first" >&2; exit 1

doc/tuning.png: plots/tuning.gp $(PLOT_SCRIPTS) $(TUNE_LOGS)
	@mkdir -p build/plots
	tclsh measure/runlog.tcl curves $(SPEC_RUN)/tune > build/plots/tuning.dat
	gnuplot -e "data = 'build/plots/tuning.dat'; output = '$@'" plots/tuning.gp

doc/pout.png: plots/pout.gp $(PLOT_SCRIPTS) $(TUNE_LOGS)
	@mkdir -p build/plots
	tclsh measure/runlog.tcl curves $(SPEC_RUN)/tune > build/plots/pout.dat
	gnuplot -e "data = 'build/plots/pout.dat'; output = '$@'" plots/pout.gp

doc/kvco.png: plots/kvco.gp $(PLOT_SCRIPTS) $(TUNE_LOGS)
	@mkdir -p build/plots
	tclsh measure/runlog.tcl kvco $(SPEC_RUN)/tune > build/plots/kvco.dat
	gnuplot -e "data = 'build/plots/kvco.dat'; output = '$@'" plots/kvco.gp

doc/startup.png: plots/startup.gp $(PLOT_SCRIPTS) $(STARTUP_RUN)/run.log
	settings=$$(tclsh measure/runlog.tcl startup $(STARTUP_RUN)) && \
	    gnuplot -e "data = '$(STARTUP_RUN)/supply_step.txt'; output = '$@'; $$settings" plots/startup.gp
