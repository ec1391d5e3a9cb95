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

# CHIRP
# The tank model is fitted at each corner and then driven by a 1 us triangular chirp between its
# own 76.0 and 77.0 GHz voltages. Each fit has an --out of its own because signoff empties it.
# A corner that fails leaves no result, and make chirp fails after printing the others.
CHIRP_CORNERS := tt $(CORNERS)
CHIRP_RESULTS := $(foreach corner,$(CHIRP_CORNERS),build/chirp/$(corner)/result.txt)
CHIRP_FIT_INPUTS := build/layout/vco_core.spice build/model/tank.osdi model/fit.tcl model/numeric.tcl \
    benches/model.tcl signoff/vco.toml signoff/vco.limits.toml $(wildcard cells/*.sp)

define chirp_corner
build/chirp/fit/$(1)/spec/model/$(1)/tank_fit.mod: $(CHIRP_FIT_INPUTS)
	@rm -rf build/chirp/fit/$(1) build/chirp/$(1)
	@mkdir -p build/chirp/fit
	@status=0; $(SIGNOFF) sim signoff/vco.toml model --corner $(1) --out build/chirp/fit/$(1) \
	    > build/chirp/fit/$(1).log 2>&1 || status=$$$$?; cat build/chirp/fit/$(1).log; \
	    test -s $$@ || { echo "no fitted card at $(1)"; exit 1; }; \
	    test $$$$status -eq 0 || echo "signoff sim exited with $$$$status after the fit at $(1), and its card is used"

build/chirp/$(1)/result.txt: build/chirp/fit/$(1)/spec/model/$(1)/tank_fit.mod model/chirp.tcl
	tclsh model/chirp.tcl build/chirp/fit/$(1)/spec/model/$(1) build/chirp/$(1)
endef
$(foreach corner,$(CHIRP_CORNERS),$(eval $(call chirp_corner,$(corner))))

.PHONY: chirp chirp-plot
chirp: layout model
	@status=0; $(MAKE) --no-print-directory -k $(CHIRP_RESULTS) || status=$$?; \
	    for corner in $(CHIRP_CORNERS); do \
	        echo; cat build/chirp/$$corner/result.txt 2>/dev/null || echo "Chirp at $$corner: no result"; \
	    done; \
	    $(MAKE) --no-print-directory chirp-plot || status=$$?; \
	    exit $$status

# the corners that have run, and the plot title names the others
CHIRP_PRESENT = $(strip $(foreach corner,$(CHIRP_CORNERS),$(if $(wildcard build/chirp/$(corner)/result.txt),$(corner))))

chirp-plot: plots/chirp.gp plots/style.gp
	@test -n "$(CHIRP_PRESENT)" || { echo "no chirp has run: make chirp" >&2; exit 1; }
	gnuplot -e "folder = 'build/chirp'; output = 'doc/chirp.png'; present = '$(CHIRP_PRESENT)'; \
	    missing = '$(filter-out $(CHIRP_PRESENT),$(CHIRP_CORNERS))'" plots/chirp.gp

# REFERENCE
# The band-setting points on a copy of the kit's HBT card with qco = 0, trapezoidal at 50 fs and
# reltol 1e-5, with 25 fs reruns and the CI setting at the same points. The copy is written from
# the kit on every run and never committed. One job per corner, so `make -j5 reference` runs all.
REFERENCE_CORNERS := tt $(CORNERS)
REFERENCE_ROWS := $(foreach corner,$(REFERENCE_CORNERS),build/reference/$(corner).row)
HBT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

.PHONY: reference reference-library
reference-library:
	@rm -rf build/reference/models
	tclsh reference/hbt_library.tcl $(HBT_MODELS) build/reference/models

# signoff empties each --out folder, so every corner has its own
build/reference/%.row: reference-library
	@rm -f $@
	@mkdir -p build/reference/run
	@status=0; $(SIGNOFF) sim reference/vco.toml reference --corner $* --out build/reference/run/$* \
	    > build/reference/$*.log 2>&1 || status=$$?; cat build/reference/$*.log; \
	    test $$status -eq 0 || { echo "reference at $*: signoff sim exited with $$status"; exit 1; }
	cp build/reference/run/$*/spec/reference/$*/reference.row $@

# The table is printed even when a corner fails, and make still fails then.
reference: layout
	@status=0; $(MAKE) --no-print-directory -k $(REFERENCE_ROWS) || status=$$?; \
	    { echo "| corner | band | top margin | at 25 fs | from 5.5 ns | bottom margin | at 25 fs | from 5.5 ns |" \
	        "CI error at the top | CI error at the bottom | CPU min |"; \
	      echo "|---|---|---|---|---|---|---|---|---|---|---|"; \
	      for corner in $(REFERENCE_CORNERS); do \
	          cat build/reference/$$corner.row 2>/dev/null || echo "| $$corner | no result |"; \
	      done; } > build/reference/table.md; \
	    echo; echo "Reference, MHz (build/reference/table.md):"; cat build/reference/table.md; \
	    exit $$status

# GRID
# The tune bench at -40, 27 and 125 C and 1.71, 1.8 and 1.89 V for the slow and the fast process.
# The slow_cold and fast_cold corners give the process and the passives, and --at sets temp and vdd.
GRID_TEMPS := -40 27 125
GRID_VDDS := 1.71 1.8 1.89
GRID_POINTS := $(foreach process,slow fast,$(foreach temp,$(GRID_TEMPS),$(foreach vdd,$(GRID_VDDS),$(process)_$(temp)_$(vdd))))
GRID_RESULTS := $(foreach point,$(GRID_POINTS),build/grid/$(point).result)
GRID_INPUTS := benches/tune.sp signoff/vco.toml signoff/vco.limits.toml build/layout/vco_core.spice $(wildcard cells/*.sp)

grid_process = $(word 1,$(subst _, ,$(1)))
grid_temp = $(word 2,$(subst _, ,$(1)))
grid_vdd = $(word 3,$(subst _, ,$(1)))

# signoff sim exits non-zero when a row is missed, so a point counts as run when the bench printed
# its band margin and ngspice reported no error. A failed point leaves its line in a .failed file
# instead of the result, so the next make runs it again and the table still names the failure.
build/grid/%.result: $(GRID_INPUTS)
	@mkdir -p build/grid/run
	@rm -f $@ build/grid/$*.failed
	@$(SIGNOFF) sim signoff/vco.toml tune --corner $(call grid_process,$*)_cold \
	    --at temp=$(call grid_temp,$*) --at vdd=$(call grid_vdd,$*) --out build/grid/run/$* \
	    > build/grid/$*.log 2>&1 || true; \
	    margin=$$(sed -n 's/^row band, [a-z ]*: \([-0-9.e+]*\) MHz.*/\1/p' build/grid/$*.log | head -n 1); \
	    line="| $(call grid_process,$*) | $(call grid_temp,$*) | $(call grid_vdd,$*)"; \
	    if [ -n "$$margin" ] && ! grep -q ': ngspice:' build/grid/$*.log; then \
	        echo "$$line | yes | $$margin |" | tee $@; \
	    else \
	        echo "$$line | no, see build/grid/$*.log | none |" | tee build/grid/$*.failed; \
	        exit 1; \
	    fi

.PHONY: grid
grid: layout
	@status=0; $(MAKE) --no-print-directory -k $(GRID_RESULTS) || status=$$?; \
	    { echo "| process | temp (C) | vdd (V) | ran | band margin (MHz) |"; \
	      echo "|---|---|---|---|---|"; \
	      for point in $(GRID_POINTS); do \
	          cat build/grid/$$point.result 2>/dev/null || cat build/grid/$$point.failed 2>/dev/null || \
	              echo "| $$point | | | no result | |"; \
	      done; } > build/grid/table.md; \
	    echo; echo "Tune bench across the ranges (build/grid/table.md):"; cat build/grid/table.md; \
	    exit $$status
