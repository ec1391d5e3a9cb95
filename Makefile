SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := slow_cold slow_hot fast_cold fast_hot

.PHONY: tune test tcltest signoff pending corners ft c1 noise model

tune: layout model
	$(SIGNOFF) sim signoff/vco.toml tune --corner tt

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
