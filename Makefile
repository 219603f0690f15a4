SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
TEMP ?= 27
SEED ?= 1

.PHONY: all build stage sim cal model datasheet offset-sweep crossings merge-check schematic test clean

all: build

build: build/raklim_cal.vvp build/stab/ch_stage_loop.spice build/stab/la_core_loop.spice build/stab/raklim_loop.spice \
	build/layout/la_core.gds build/lvs/ch_stage.spice build/extracted/la_core_merged.spice \
	build/extracted/la_core_sinks.inc

build/raklim_cal.vvp: rtl/raklim_cal.sv rtl/raklim_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

build/stab/ch_stage_loop.spice build/stab/la_core_loop.spice build/stab/raklim_loop.spice &: \
		spice/ch_stage.spice spice/la_core.spice spice/raklim.spice tools/loop_break.tcl
	tclsh tools/loop_break.tcl spice/ch_stage.spice spice/la_core.spice spice/raklim.spice build/stab

# candidate resistor sets of ch_stage, for example make stage GAIN=5.97 SWING=0.6 DROP=0.17
stage:
	tclsh tools/stage.tcl --gain "$(GAIN)" --swing "$(SWING)" \
		$(if $(DROP),--drop "$(DROP)") $(if $(RATIOS),--ratios "$(RATIOS)")

# ac and eye testbenches at the configured corner of that process nearest TEMP, run at TEMP
sim: build
	corner=$$(tclsh tools/corner.tcl "$(CORNER)" "$(TEMP)") && \
		$(SIGNOFF) sim signoff/raklim.toml ac eye --corner $$corner --at temp=$(TEMP)

# whole circuit at typical with one mismatch draw
cal: build
	tclsh tools/run_sample.tcl cal $(SEED)

# model parameters from the blocks at one corner, and the model's bandwidth against the chain's
model: build
	corner=$$(tclsh tools/corner.tcl "$(CORNER)" "$(TEMP)") && \
		$(SIGNOFF) sim signoff/raklim.toml model --corner $$corner --at temp=$(TEMP) --out build/model && \
		cat build/model/spec/model/$$corner*/model.par

# tables and plots of doc/datasheet.rst from the last sign-off runs
datasheet:
	tclsh tools/datasheet.tcl build/signoff doc/datasheet

# untrimmed offset over 50 mismatch samples
offset-sweep: build
	$(SIGNOFF) sim signoff/raklim.toml offset --corner tt --samples 50 --out build/offset-sweep

# the short benches at the crossings of the operating ranges, kept out of ci
crossings: build
	$(SIGNOFF) sim tb/crossings.toml ac stab dac eye cal short --samples 0 --out build/crossings

# the designed circuit on its schematics at the five corners, kept out of ci
schematic: build
	$(SIGNOFF) sim tb/schematic.toml ac eye --out build/schematic

# the merged core against Magic's fingers with the same heads and names, kept out of ci
merge-check: build build/extracted/la_core_fingers.spice
	-$(SIGNOFF) sim tb/fingers.toml ac eye --out build/merge-check/fingers
	-$(SIGNOFF) sim signoff/raklim.toml ac eye --corner ss_cold,fs_cold --out build/merge-check/merged

build/extracted/la_core_fingers.spice: build/extracted/la_core_merged.spice
	tclsh tools/merge_fingers.tcl --keep-fingers build/extracted/la_core.spice spice/la_core.spice $@

test: build
	tclsh tests/all.tcl > build/tests.log 2>&1; status=$$?; cat build/tests.log; exit $$status
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending
	@tail -n 1 build/tests.log

# la_core drawn in Magic from the kit's generators, then signed off
.PHONY: layout
layout: build/layout/la_core.gds build/lvs/ch_stage.spice
	$(SIGNOFF) run signoff/la_core.toml

# Magic exits 0 when the script fails, so a stale GDS is removed first
build/layout/la_core.gds: layout/la_core.tcl layout/rows.tcl layout/heads.tcl spice/la_core.spice spice/ch_stage.spice \
		spice/ls_follower.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/la_core.tcl </dev/null
	test -s $@

# the stage's schematic with each resistor's body as drawn, which LVS compares
build/lvs/ch_stage.spice: spice/ch_stage.spice tools/as_drawn.tcl layout/heads.tcl
	tclsh tools/as_drawn.tcl spice/ch_stage.spice $@

# magic's capacitance-only extraction with the fingers of each device merged and the resistor
# heads put back, for the whole-circuit testbenches; signoff/la_core.toml extracts with resistance
build/extracted/la_core_merged.spice: build/layout/la_core.gds build/lvs/ch_stage.spice layout/extract.toml \
		tools/merge_fingers.tcl layout/heads.tcl spice/la_core.spice
	$(SIGNOFF) extract layout/extract.toml la_core
	tclsh tools/merge_fingers.tcl build/extracted/la_core.spice spice/la_core.spice $@

# device numbers of the stage-1 follower sinks in the merged core, for the dac testbench
build/extracted/la_core_sinks.inc: build/extracted/la_core_merged.spice tools/sink_probes.tcl
	tclsh tools/sink_probes.tcl $< $@

clean:
	rm -rf build
