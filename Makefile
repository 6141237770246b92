# sourcewell build

# PDK_ROOT must hold sky130A and ihp-sg13g2; magic, netgen, klayout and ngspice come from the machine.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
MAGICRC_SG13G2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC_SG13G2   := magic -dnull -noconsole -rcfile $(MAGICRC_SG13G2)
SKY130_CELLS := rbb_rectifier rbb_pump rbb_divider rbb_comparator sram8x8
SKY130_GDS   := $(SKY130_CELLS:%=build/gds/sky130/%.gds)
SG13G2_CELLS := rbb_rectifier rbb_pump
SG13G2_GDS   := $(SG13G2_CELLS:%=build/gds/sg13g2/%.gds)
LAYOUT_SRC   := $(wildcard prims/*.tcl) layout/make_gds.tcl
CHECK_LAYOUT := klayout -b -r checks/check_layout.py -rd gds=
ADD_EXTBLOCK := klayout -b -r layout/add_extblock.py -rd gds=
CHECK_SG13G2 := klayout -b -r checks/check_sg13g2_rules.py -rd gds=

.PHONY: all gds check-layout check-sg13g2-rules signoff signoff-sky130 signoff-sg13g2 test clean
.DELETE_ON_ERROR:
all: gds

gds: $(SKY130_GDS) $(SG13G2_GDS)

# rbb_pump places rbb_rectifier, so its GDS follows the rectifier's script too.
# The layouts read device sizes and the MIM unit count from the schematics.
build/gds/sky130/rbb_pump.gds: layout/rbb_rectifier.tcl cells/sky130/rbb_rectifier.spice
build/gds/sg13g2/rbb_pump.gds: layout/rbb_rectifier.tcl cells/sg13g2/rbb_rectifier.spice

# Only the GDS of SKY130_CELLS and SG13G2_CELLS is checked, because a test cell that the pattern
# rules build has no row in the check's tables.
build/gds/sky130/%.gds: layout/%.tcl cells/sky130/%.spice kits/sky130.tcl $(LAYOUT_SRC) checks/check_layout.py
	@mkdir -p build/gds/sky130
	@rm -f $@
	KIT=sky130 CELL=$* $(MAGIC) layout/make_gds.tcl > build/gds/sky130/$*.magic.log 2>&1 < /dev/null || (tail -20 build/gds/sky130/$*.magic.log; exit 1)
	@test -s $@ || (echo "magic wrote no $@"; tail -20 build/gds/sky130/$*.magic.log; exit 1)
	$(if $(filter $*,$(SKY130_CELLS)),$(CHECK_LAYOUT)$@)

# Magic writes rppd without its EXTBlock (111/0), so every SG13G2 GDS gets it added before the checks.
build/gds/sg13g2/%.gds: layout/%.tcl cells/sg13g2/%.spice kits/sg13g2.tcl $(LAYOUT_SRC) checks/check_layout.py layout/add_extblock.py checks/check_sg13g2_rules.py
	@mkdir -p build/gds/sg13g2
	@rm -f $@
	KIT=sg13g2 CELL=$* $(MAGIC_SG13G2) layout/make_gds.tcl > build/gds/sg13g2/$*.magic.log 2>&1 < /dev/null || (tail -20 build/gds/sg13g2/$*.magic.log; exit 1)
	@test -s $@ || (echo "magic wrote no $@"; tail -20 build/gds/sg13g2/$*.magic.log; exit 1)
	$(ADD_EXTBLOCK)$@
	$(if $(filter $*,$(SG13G2_CELLS)),$(CHECK_LAYOUT)$@)
	$(if $(filter $*,$(SG13G2_CELLS)),$(CHECK_SG13G2)$@)

# The layout invariant check on every GDS of both kits as it lies in build/gds. It rebuilds nothing,
# so that a damaged GDS is checked as it is; a missing one fails.
check-layout:
	@status=0; for gds in $(SKY130_GDS) $(SG13G2_GDS); do $(CHECK_LAYOUT)$$gds || status=1; done; exit $$status

# LU.b and the wide-metal spacing rules on every SG13G2 GDS as it lies in build/gds, rebuilding nothing
check-sg13g2-rules:
	@status=0; for gds in $(SG13G2_GDS); do $(CHECK_SG13G2)$$gds || status=1; done; exit $$status

# The device tables of the hand analysis (committed; remade when a deck, the script or a cell
# changes). The fit takes its devices from the cells: XMNA and XMO on SKY130, XMO on SG13G2.
analysis/sky130_devices.tcl: benches/dcfit.sp analysis/fit_devices.tcl signoff/rbbgen_sky130.limits.toml cells/sky130/rbb_pump.spice cells/sky130/rbb_rectifier.spice
	tclsh analysis/fit_devices.tcl sky130 -j 2

analysis/sg13g2_devices.tcl: benches/dcfit_sg13g2.sp analysis/fit_devices.tcl signoff/rbbgen_sg13g2.limits.toml cells/sg13g2/rbb_rectifier.spice
	tclsh analysis/fit_devices.tcl sg13g2 -j 2

# The measured drive edges of the hand analysis's third model (committed; remade when the pump,
# its bench or the script changes). tests/test_hand_vs_sim.sh fails while ss_cold has moved.
analysis/sky130_edges.tcl: cells/sky130/rbb_pump.spice cells/sky130/rbb_rectifier.spice benches/pump.sp analysis/measure_edges.sh
	bash analysis/measure_edges.sh sky130

analysis/sg13g2_edges.tcl: cells/sg13g2/rbb_pump.spice cells/sg13g2/rbb_rectifier.spice benches/pump.sp analysis/measure_edges.sh
	bash analysis/measure_edges.sh sg13g2

# The array's reduced well load (committed; remade with this target after the layout changes,
# and tests/test_reduce_well.sh fails while it differs from the layout)
cells/sky130/sram8x8_well.spice: build/gds/sky130/sram8x8.gds analysis/reduce_well.py
	signoff extract signoff/rbbgen_sky130.toml sram8x8
	python3 analysis/reduce_well.py build/extracted/sram8x8.spice $@

# The sign-off runs: every check of both kits' configurations. Each run's last line is its
# verdict, and the target fails when either run fails.
signoff: signoff-sky130 signoff-sg13g2

signoff-sky130: gds
	signoff run signoff/rbbgen_sky130.toml

signoff-sg13g2: gds
	signoff run signoff/rbbgen_sg13g2.toml

# The project's own tests, then the sign-off run (README: the test command).
test: gds
	bash tests/run_all.sh
	$(MAKE) -k signoff

clean:
	rm -rf build
