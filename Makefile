# ZINWA build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := sparam noise supply stability package wells startup function model
CORES := $(shell nproc)
space := $(subst ,, )
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
BONDS := bond_vss=0.75n bond_vss=1n bond_vss=1.25n bond_dec=1n bond_dec=2n bond_dec=5n bond_dec=10n
CROSSINGS := ss_cold_rclow ff_hot_rchigh ss_room_rclow ff_room_rchigh ff_hot_1v98
CROSSING_BENCHES := sparam noise supply stability startup wells function
MODE_CORNERS := tt ss_cold ff_hot
LOAD_CORNERS := tt ff_hot ff_cold
COILS := load_l=0.5n load_l=1n load_l=1.4n load_l=2n
CAPACITORS := load_c=0.2p load_c=0.5p load_c=1p load_c=2p
# signoff prints a whole-number parameter as 1.0, and the record matches that label
ORDERS := 1 2 3 4 5 6 7 8 9 10 11 12 13 14

.PHONY: all layout extract model welldiodes picture characterise test test-benches signoff pending records datasheet clean

all: layout extract model characterise

# Draw the core and the mode cell, and size the well junctions from the core
layout: build/layout/zinwa_core.gds build/layout/zinwa_welldiodes.spice build/mode/zinwa_mode.gds

# Run one layout script in a fresh folder of its own, which holds the GDS
define draw
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../layout/$(1).tcl < /dev/null > magic.log 2>&1
	@grep '$(1): DRC count' $(@D)/magic.log
	@test -s $@ || { echo "layout: no GDS, see $(@D)/magic.log" >&2; exit 1; }
endef

build/layout/zinwa_core.gds: layout/zinwa_core.tcl layout/devices.tcl
	$(call draw,zinwa_core)

build/mode/zinwa_mode.gds: layout/zinwa_mode.tcl layout/devices.tcl
	$(call draw,zinwa_mode)

build/layout/zinwa_welldiodes.spice: build/layout/zinwa_core.gds scripts/welldiodes.tcl
	cd build/layout && WELLDIODES=zinwa_welldiodes.spice $(MAGIC) ../../scripts/welldiodes.tcl \
	    < /dev/null > welldiodes.log 2>&1
	@grep '^welldiodes:' build/layout/welldiodes.log
	@test -s $@ || { echo "layout: no well junctions, see build/layout/welldiodes.log" >&2; exit 1; }

# Copy the drawn well junctions into the schematic cell after a layout change
welldiodes: build/layout/zinwa_welldiodes.spice
	cp $< spice/zinwa_welldiodes.spice

# Redraw the committed picture of the drawn cells after a layout change
picture: build/layout/zinwa_core.gds build/mode/zinwa_mode.gds
	tclsh scripts/layout_png.tcl doc/figures/zinwa_core_layout.png build/layout/zinwa_core build/mode/zinwa_mode

# Extract the drawn core with signoff's match, merge its parallel fingers and
# leave the well junctions to zinwa_welldiodes
extract: build/extracted/zinwa_core.merged.spice

build/extracted/zinwa_core.merged.spice: build/layout/zinwa_core.gds build/layout/zinwa_welldiodes.spice \
        scripts/merge_fingers.tcl scripts/junction_caps.tcl
	signoff extract layout/extract.toml
	tclsh scripts/merge_fingers.tcl build/extracted/zinwa_core.spice build/extracted/zinwa_core.fingers.spice
	tclsh scripts/junction_caps.tcl build/extracted/zinwa_core.fingers.spice \
	    build/layout/zinwa_welldiodes.spice $@

# Compile the Verilog-A model for simulations outside the sign-off, whose
# model bench compiles its own copy
model: build/model/zinwa_lna.osdi

build/model/zinwa_lna.osdi: model/zinwa_lna.va
	mkdir -p build/model
	openvaf $< -o $@

# Run the typical-corner characterisation, the benches side by side
# signoff sim also judges the rows that name one other corner alone against the
# tt figure, and exits non-zero where the tt figure lies over such a row's limit, so this target
# prints the figures and the rows' lines and needs each bench's figure line.
# signoff run, which judges every row at its own corners, is the gate.
characterise:
	-signoff sim signoff/zinwa.toml $(TYPICAL) --corner tt --samples 0 -j $(CORES) \
	    --out build/signoff/characterise > build/characterise.log 2>&1
	@for bench in $(TYPICAL); do \
	    grep -q "^$$bench tt: " build/characterise.log || { cat build/characterise.log; \
	        echo "characterise: $$bench printed no figures" >&2; exit 1; }; \
	done
	@grep -E '^($(subst $(space),|,$(TYPICAL))) tt:|^row ' build/characterise.log

# Run the measurement tests, then the sign-off, then print what is open
test: layout extract test-benches signoff pending

test-benches:
	tclsh tests/all.tcl

signoff: layout extract
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

# Renew the records under runs/, which take too long for every landing
records:
	tclsh scripts/record.tcl --jobs $(CORES) runs/forced_wells.md "Forced-well current sweeps" \
	    wellsweep@ss_cold wellsweep@ff_cold
	tclsh scripts/record.tcl --jobs $(CORES) --config runs/package.toml runs/package.md "Package bonds" \
	    $(foreach corner,$(CORNERS),package@$(corner) package_bypass@$(corner) \
	        $(addprefix package@$(corner)@,$(BONDS)))
	tclsh scripts/record.tcl --jobs $(CORES) --config runs/package.toml runs/real_board.md \
	    "Lossless loads on the board" \
	    $(foreach corner,$(LOAD_CORNERS),board_load@$(corner)@load_l=1.4n) \
	    board_load@tt $(addprefix board_load@tt@,$(filter-out load_l=1.4n,$(COILS)) $(CAPACITORS))
	tclsh scripts/record.tcl --jobs $(CORES) runs/two_tone.md "Two-tone intercept on the transistors" \
	    twotone@tt twotone@ss_hot twotone@ss_cold twotone@ff_hot
	# The compression bench of runs/package.toml runs scripts/compression.tcl at each corner, whose
	# single tones fill all cores, so the corners go one at a time
	tclsh scripts/record.tcl --jobs 1 --config runs/package.toml runs/compression.md \
	    "Compression on the transistors" $(addprefix compression@,$(CORNERS))
	tclsh scripts/record.tcl --jobs $(CORES) --config runs/crossings.toml runs/crossings.md \
	    "Process, temperature and supply crossings" \
	    $(foreach corner,$(CROSSINGS),$(addsuffix @$(corner),$(CROSSING_BENCHES)))
	tclsh scripts/record.tcl --jobs $(CORES) --config runs/package.toml runs/modes.md "Mode edge orders" \
	    $(foreach corner,$(MODE_CORNERS),$(foreach order,$(ORDERS),modes@$(corner)@order=$(order).0))

# Run the sign-off, then draw the datasheet plots from its folder
datasheet: layout extract
	signoff run signoff/zinwa.toml
	tclsh scripts/datasheet.tcl

clean:
	rm -rf build spec
