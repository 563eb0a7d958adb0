CORE_CELLS := vref_pin vref_ptat vref_cgbc vref_refgen vref_trimdac vref_halver vref_lpf vref_startup
CELLS := $(CORE_CELLS) vref_buffer
TYPED_CELLS := $(CORE_CELLS)
BENCHES := dc psr startup settle loop buffer events ripple noise trim model
CROSSING_RUNS := dc psr startup settle events
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORE_NETLISTS := $(CORE_CELLS:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/bight_vref_core.gds
BUFFER_LAYOUT := build/layout/vref_buffer.gds

.SECONDARY: $(CELLS:%=xschem/%.sym)

.PHONY: all schematics netlist layout blocks check-blocks compact lef extracted model coupling wires check-wires schematic tt test unit signoff check-schematics crossings plots clean

all: netlist layout lef extracted model

# the core cells are typed out from their device lists and committed, while vref_buffer is drawn by hand
schematics: $(TYPED_CELLS:%=xschem/%.sch)

xschem/%.sch xschem/%.sym: cells/%.spice scripts/draw_schematic.tcl
	tclsh scripts/draw_schematic.tcl $< xschem

netlist: $(NETLISTS) build/netlist/bight_vref_core.spice build/netlist/vref_buffer_wired.spice

# the drawn core's schematic: its blocks and the hand-written level that joins them
build/netlist/bight_vref_core.spice: $(CORE_NETLISTS) spice/bight_vref_core.spice
	cat $(CORE_NETLISTS) spice/bight_vref_core.spice > $@

# a netlist with its estimated wire loads before the .ends of its subcircuit; the loads are
# copied in rather than included, so the netlist stands alone wherever signoff copies it
build/netlist/%_wired.spice: build/netlist/%.spice spice/%_wires.spice
	awk -v cell=$* -v loads=spice/$*_wires.spice ' \
	    tolower($$1) == ".subckt" && tolower($$2) == cell { inside = 1 } \
	    inside && tolower($$1) ~ /^\.ends/ { while ((getline line < loads) > 0) print line; inside = 0; placed++ } \
	    { print } \
	    END { exit placed != 1 }' $< > $@ || { rm -f $@; echo "no subcircuit $* in $<" >&2; exit 1; }

layout: $(LAYOUT) $(BUFFER_LAYOUT)

# Magic's extraction of the core and the buffer, with the fingers of each transistor merged for the benches
extracted: build/extracted/bight_vref_core_merged.spice build/extracted/vref_buffer_merged.spice

build/extracted/bight_vref_core.spice build/extracted/vref_buffer.spice &: $(LAYOUT) $(BUFFER_LAYOUT) build/netlist/bight_vref_core.spice build/netlist/vref_buffer.spice
	signoff extract signoff/vref_layout.toml

build/extracted/bight_vref_core_merged.spice: build/extracted/bight_vref_core.spice scripts/merge_fingers.tcl
	tclsh scripts/merge_fingers.tcl $< $@

# the buffer's devices keep their schematic names where they can, for the probes of the buffer bench
build/extracted/vref_buffer_merged.spice: build/extracted/vref_buffer.spice build/netlist/vref_buffer.spice scripts/merge_fingers.tcl
	tclsh scripts/merge_fingers.tcl $< $@ build/netlist/vref_buffer.spice

# extracted capacitance from the supply to the quiet nets
coupling: extracted
	tclsh scripts/coupling.tcl build/extracted/bight_vref_core.spice

# estimated wire loads of the core and the buffer for the schematic, typed from the extraction and committed
WIRES_COMMAND = tclsh scripts/wire_loads.tcl build/extracted/$(1).spice $(2) $(3) $(1)
CORE_WIRES = $(call WIRES_COMMAND,bight_vref_core,spice/bight_vref_core.spice,$(1))
BUFFER_WIRES = $(call WIRES_COMMAND,vref_buffer,build/netlist/vref_buffer.spice,$(1))

wires: extracted
	$(call CORE_WIRES,spice/bight_vref_core_wires.spice)
	$(call BUFFER_WIRES,spice/vref_buffer_wires.spice)

check-wires: extracted
	@mkdir -p build/wires
	@$(call CORE_WIRES,build/wires/bight_vref_core_wires.spice) > /dev/null
	@$(call BUFFER_WIRES,build/wires/vref_buffer_wires.spice) > /dev/null
	@for cell in bight_vref_core vref_buffer; do \
	    cmp -s build/wires/$${cell}_wires.spice spice/$${cell}_wires.spice \
	        || { echo "spice/$${cell}_wires.spice is not what the extraction gives; run make wires" >&2; exit 1; }; \
	done

# the Verilog-A model, compiled for ngspice
model: build/bight_vref.osdi

build/bight_vref.osdi: model/bight_vref.va
	@mkdir -p build
	openvaf $< -o $@

# LEF abstract of each drawn cell for placement with OpenROAD: pins on their own metal, the rest obstructions
DRAWN_CELLS := bight_vref_core vref_buffer
lef: $(DRAWN_CELLS:%=build/lef/%.lef)

build/lef/%.lef: build/layout/%.gds build/netlist/%.spice scripts/lef.tcl
	@mkdir -p build/lef
	CELL=$* GDS=$< NETLIST=build/netlist/$*.spice LEF=$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) scripts/lef.tcl < /dev/null > build/lef/$*.log 2>&1
	@grep -q "^pins" build/lef/$*.log && test -s $@ || { rm -f $@; tail -5 build/lef/$*.log >&2; exit 1; }

# magic reads an old cell of the same name before drawing, so the folder starts empty; the compact
# floorplan is left out, because redrawing the core empties the blocks that the floorplan places
$(LAYOUT): $(filter-out layout/compact_core.tcl,$(wildcard layout/*.tcl))
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bight_vref_core.tcl < /dev/null > magic.log 2>&1
	@grep -q "^extent" build/layout/magic.log && test -s $@ || { tail -20 build/layout/magic.log >&2; exit 1; }

# the buffer is drawn in a folder of its own after the core, whose rule empties build/layout
$(BUFFER_LAYOUT): layout/draw.tcl layout/vref_buffer.tcl build/netlist/vref_buffer.spice | $(LAYOUT)
	rm -rf build/layout/vref_buffer && mkdir -p build/layout/vref_buffer
	cd build/layout/vref_buffer && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/vref_buffer.tcl < /dev/null > magic.log 2>&1
	@grep -q "^extent" build/layout/vref_buffer/magic.log && test -s $@ || { tail -20 build/layout/vref_buffer/magic.log >&2; exit 1; }

# blocks of the core redrawn as leaf cells, each in a folder of its own, after the core, whose
# rule empties build/layout; the core's floorplan does not place them yet
BLOCK_CELLS := vref_pin vref_ptat vref_cgbc vref_refgen vref_trimdac vref_halver vref_lpf vref_startup
blocks: $(BLOCK_CELLS:%=build/layout/blocks/%.gds)

check-blocks: netlist blocks
	signoff run runs/vref_blocks.toml

build/layout/blocks/%.gds: layout/blocks/%.tcl layout/draw.tcl build/netlist/%.spice | $(LAYOUT)
	rm -rf build/layout/blocks/$* && mkdir -p build/layout/blocks/$*
	cd build/layout/blocks/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../../layout/blocks/$*.tcl < /dev/null > magic.log 2>&1
	@grep -q "^extent" build/layout/blocks/$*/magic.log && test -s $@ || { rm -f $@; tail -20 build/layout/blocks/$*/magic.log >&2; exit 1; }

# the compact core's floorplan over the leaf cells, in a folder of its own; not part of all or layout yet
COMPACT_LAYOUT := build/layout/compact/bight_vref_core.gds
compact: $(COMPACT_LAYOUT)

$(COMPACT_LAYOUT): layout/compact_core.tcl layout/draw.tcl build/netlist/bight_vref_core.spice $(BLOCK_CELLS:%=build/layout/blocks/%.gds)
	rm -rf build/layout/compact && mkdir -p build/layout/compact
	cd build/layout/compact && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/compact_core.tcl < /dev/null > magic.log 2>&1
	@grep -q "^extent" build/layout/compact/magic.log && test -s $@ || { rm -f $@; tail -20 build/layout/compact/magic.log >&2; exit 1; }

# xschem exits 1 without a netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/netlist $*.sch
	@test -s $@ || { echo "no netlist for $*" >&2; exit 1; }

# picture of the hand-drawn sheet, outside CI. xschem draws a PNG only on a display, so it runs under xvfb-run
doc/vref_buffer_schematic.png: xschem/vref_buffer.sch xschem/vref_buffer.sym
	@mkdir -p $(HOME)/.xschem
	cd xschem && xvfb-run -a xschem -q --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	    --command 'xschem zoom_full; xschem print png $(CURDIR)/$@ 3000 1500; xschem exit closewindow force' \
	    vref_buffer.sch
	@test -s $@ || { echo "no picture of vref_buffer" >&2; exit 1; }

check-schematics:
	@rm -rf build/redrawn && mkdir -p build/redrawn
	@for cell in $(TYPED_CELLS); do \
	    tclsh scripts/draw_schematic.tcl cells/$$cell.spice build/redrawn || exit 1; \
	    cmp -s build/redrawn/$$cell.sch xschem/$$cell.sch && cmp -s build/redrawn/$$cell.sym xschem/$$cell.sym \
	        || { echo "xschem/$$cell is not what cells/$$cell.spice gives; run make schematics" >&2; exit 1; }; \
	done

# main job: every bench at the typical corner, then its table
tt: netlist layout coupling model
	@for bench in $(BENCHES); do \
	    signoff sim signoff/vref.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	@tclsh scripts/tt_table.tcl $(BENCHES)

# every bench on the schematic with its estimated wire loads at the three corners, for the comparison with the extraction, outside CI
schematic: netlist model build/netlist/bight_vref_core_wired.spice build/netlist/vref_buffer_wired.spice
	@status=0; for bench in $(BENCHES); do \
	    for corner in tt ss_cold ff_hot; do \
	        samples=$$([ $$corner = tt ] && echo 30 || echo 0); \
	        signoff sim signoff/vref.toml $$bench --corner $$corner --schematic --samples $$samples \
	            -D core_schematic=build/netlist/bight_vref_core_wired.spice \
	            -D buffer_schematic=build/netlist/vref_buffer_wired.spice || status=1; \
	    done; \
	done; exit $$status

# the corners that the three of the specification do not cover, once outside CI
crossings: netlist layout extracted
	@status=0; for corner in ff_low_hot ss_high_cold sf fs ff_high_caps; do \
	    for bench in $(CROSSING_RUNS); do \
	        signoff sim runs/crossings.toml $$bench --corner $$corner || status=1; \
	    done; \
	done; exit $$status

# the datasheet plots from the extracted layout, outside CI; each bench runs once, because a run empties its folder
plots: netlist layout extracted model
	@status=0; \
	signoff sim signoff/vref.toml trim --corner tt,ss_cold,ff_hot --at fast=0 --samples 0 -j 3 || status=1; \
	signoff sim signoff/vref.toml model --corner tt -j 3 || status=1; \
	signoff sim signoff/vref.toml startup --corner tt,ss_cold -j 3 || status=1; \
	signoff sim signoff/vref.toml noise --corner tt,ss_cold,ff_hot -j 3 || status=1; \
	signoff sim signoff/vref.toml events --corner tt -j 3 || status=1; \
	python3 scripts/plot_datasheet.py || status=1; \
	exit $$status

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# vref runs for over an hour; the drawn cells' configurations take minutes, so they run beside it
# at a lower priority, on the cores that its last runs leave idle, and print once it ends
signoff: netlist layout lef extracted model
	@mkdir -p build/signoff
	@status=0; waits=""; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|signoff/vref.toml) continue ;; esac; \
	    log=build/signoff/$$(basename $$config .toml).log; \
	    nice -n 10 signoff run $$config > $$log 2>&1 & waits="$$waits $$!:$$log"; \
	done; \
	signoff run signoff/vref.toml || status=1; \
	for entry in $$waits; do \
	    wait $${entry%%:*} || status=1; cat $${entry#*:}; \
	done; exit $$status

test: check-schematics unit coupling check-wires signoff

clean:
	rm -rf build
