# arm_bias views and checks

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON = $(or $(PYTHON_EXE),python3)
TOOL = bin/ragbias $(wildcard lib/ragbias/*.tcl)
CELLS = diode_unit diode_array mirror_unit mirror_copy mirror_array
CORES = $(shell nproc)

# Diode records of the block
DIODE = sky130_fd_pr__diode_pd2nw_05v5
UNIT = 0.64x0.64
CORNER = tt
CELLS_IN_ARM = 38
UNIT_RECORD = build/records/$(DIODE)-$(UNIT)-$(CORNER).json
ARM_RECORD = build/records/diode_array-$(CELLS_IN_ARM)-$(DIODE)-$(UNIT)-$(CORNER).json

# First-pass driver from the tool
ION = 2m
VDD = 3.3
TSW = 20n
DRIVER_RECORD = build/records/driver.json

# Distributor of varactor_bias
DISTRIBUTOR_RECORD = build/records/distributor.json
units = $$(sed -n 's/.*"$(1)" *: *\([0-9]*\).*/\1/p' $(DRIVER_RECORD))

.PHONY: all lef mag gds netlist records varactors driver distributor ringcheck antenna attempts mc crossings split proof-sweep plots test signoff setup clean
.DELETE_ON_ERROR:

all: mag gds netlist records varactors driver distributor lef

setup:
	bash .ci/setup

mag: build/mag/diode_array.mag build/mag/mirror_copy.mag build/mag/mirror_array.mag build/mag/reference.mag build/mag/driver.mag build/mag/arm_bias.mag build/mag/varactor_hvt.mag build/mag/varactor_bias.mag

netlist: build/netlist/diode_array.spice build/netlist/mirror_copy.spice build/netlist/mirror_array.spice build/netlist/driver.spice build/netlist/distributor.spice

gds: $(CELLS:%=build/gds/%.gds)

# Tiled arrays
build/mag/diode_array.mag build/netlist/diode_array.spice &: mag/diode_unit.mag $(TOOL)
	bin/ragbias tile -leaf diode_unit -n 38

build/mag/mirror_copy.mag build/netlist/mirror_copy.spice &: mag/mirror_unit.mag $(DRIVER_RECORD) $(TOOL)
	bin/ragbias tile -leaf mirror_unit -n $(call units,copy_units) -name mirror_copy

build/mag/mirror_array.mag build/netlist/mirror_array.spice &: mag/mirror_unit.mag $(DRIVER_RECORD) $(TOOL)
	bin/ragbias tile -leaf mirror_unit -n $(call units,tail_units)

# Reference, assembled from its drawn units
REFERENCE_UNITS = mag/pnp_pair.mag mag/pnp_unit.mag mag/ref_resistors.mag mag/ref_segment.mag mag/mirror_unit.mag

build/mag/reference.mag build/mag/ref_pmos.mag build/mag/ref_nmos.mag &: mag/reference.tcl mag/draw.tcl $(REFERENCE_UNITS)
	@mkdir -p build/mag
	MAG_OUT=build/mag $(MAGIC) mag/reference.tcl < /dev/null > build/mag/reference.log 2>&1 || { tail -20 build/mag/reference.log; exit 1; }
	@grep -q '^reference: 0 DRC errors in Magic' build/mag/reference.log || { echo "reference: Magic reported DRC errors, see build/mag/reference.log"; exit 1; }
	@echo "mag: wrote build/mag/reference.mag"

# Varactor cells of the model check, drawn with the kit's generators
# Magic's full rules count the lvt varactor's gate region as a tap (licon.16), which the kit's generator
# and KLayout's deck do not, so that one error is let through here and listed in signoff/pending.
build/mag/varactor_hvt.mag build/mag/varactor_lvt.mag build/mag/varactor_unit.mag &: mag/varactor.tcl mag/draw.tcl
	@mkdir -p build/mag
	MAG_OUT=build/mag $(MAGIC) mag/varactor.tcl < /dev/null > build/mag/varactor.log 2>&1 || { tail -20 build/mag/varactor.log; exit 1; }
	@grep -q '^varactor_hvt: 0 DRC errors in Magic' build/mag/varactor.log && \
		grep -q '^varactor_unit: 0 DRC errors in Magic' build/mag/varactor.log && \
		grep -q '^varactor_lvt: 1 DRC errors in Magic' build/mag/varactor.log && \
		grep -q '^varactor_lvt: 1 x All taps must be contacted (licon.16)$$' build/mag/varactor.log || \
		{ echo "varactor: Magic reported DRC errors, see build/mag/varactor.log"; exit 1; }
	@echo "mag: wrote build/mag/varactor_hvt.mag, build/mag/varactor_lvt.mag and build/mag/varactor_unit.mag"

# Driver, drawn from its record
DRIVER_CELLS = mag/driver.tcl mag/driver_resistors.tcl mag/draw.tcl lib/ragbias/wiring.tcl mag/mirror_unit.mag \
	build/mag/mirror_copy.mag build/mag/mirror_array.mag build/netlist/mirror_copy.spice build/netlist/mirror_array.spice

build/mag/driver.mag: $(DRIVER_CELLS) $(DRIVER_RECORD)
	@mkdir -p build/mag
	MAG_OUT=build/mag $(MAGIC) mag/driver.tcl < /dev/null > build/mag/driver.log 2>&1 || { tail -20 build/mag/driver.log; exit 1; }
	@! grep -E '^(Error|[a-z_]+: [1-9][0-9]* DRC errors)' build/mag/driver.log || { echo "driver: Magic failed or reported DRC errors, see build/mag/driver.log"; exit 1; }
	@grep -q '^driver: 0 DRC errors in Magic' build/mag/driver.log || { echo "driver: Magic did not finish the driver, see build/mag/driver.log"; exit 1; }
	@echo "mag: wrote build/mag/driver.mag"

# Top cell, assembled from the built cells
build/mag/arm_bias.mag: mag/arm_bias.tcl mag/draw.tcl lib/ragbias/wiring.tcl build/mag/reference.mag build/mag/driver.mag build/mag/diode_array.mag netlist/arm_bias.spice
	@mkdir -p build/mag
	MAG_OUT=build/mag $(MAGIC) mag/arm_bias.tcl < /dev/null > build/mag/arm_bias.log 2>&1 || { tail -20 build/mag/arm_bias.log; exit 1; }
	@grep -q '^arm_bias: 0 DRC errors in Magic' build/mag/arm_bias.log || { echo "arm_bias: Magic reported DRC errors, see build/mag/arm_bias.log"; exit 1; }
	@echo "mag: wrote build/mag/arm_bias.mag"

# varactor_bias: the distributor drawn from its record, and the block assembled around it
build/mag/varactor_bias.mag build/mag/distributor.mag &: mag/varactor_bias.tcl mag/draw.tcl build/mag/reference.mag build/mag/varactor_unit.mag $(DISTRIBUTOR_RECORD)
	@mkdir -p build/mag
	MAG_OUT=build/mag $(MAGIC) mag/varactor_bias.tcl < /dev/null > build/mag/varactor_bias.log 2>&1 || { tail -20 build/mag/varactor_bias.log; exit 1; }
	@! grep -E '^(Error|[a-z_]+: [1-9][0-9]* DRC errors)' build/mag/varactor_bias.log || { echo "varactor_bias: Magic failed or reported DRC errors, see build/mag/varactor_bias.log"; exit 1; }
	@grep -q '^varactor_bias: 0 DRC errors in Magic' build/mag/varactor_bias.log || { echo "varactor_bias: Magic did not finish the block, see build/mag/varactor_bias.log"; exit 1; }
	@echo "mag: wrote build/mag/varactor_bias.mag"

# Abstracts of the top cells
lef: build/lef/arm_bias.lef build/lef/varactor_bias.lef

build/lef/%.lef: mag/lef.tcl build/mag/%.mag
	@mkdir -p build/lef
	rm -f $@
	LEF_CELL=$* $(MAGIC) mag/lef.tcl < /dev/null > build/lef/$*.log 2>&1 || { tail -20 build/lef/$*.log; exit 1; }
	@test -s $@ || { echo "lef: Magic wrote no $@, see build/lef/$*.log"; exit 1; }
	@grep '^lef:' build/lef/$*.log

# Unit and array records from the tool
records: $(ARM_RECORD)

$(UNIT_RECORD): $(TOOL)
	bin/ragbias diode extract -device $(DIODE) -unit $(UNIT) -corner $(CORNER)

$(ARM_RECORD): $(UNIT_RECORD) mag/diode_unit.mag netlist/diode_unit.spice ragbias.settings
	bin/ragbias arm size -cells $(CELLS_IN_ARM) -unit $(UNIT) -device $(DIODE) -corner $(CORNER)

# Varactor models and their compiled views
VARACTORS = sky130_fd_pr__cap_var_hvt sky130_fd_pr__cap_var_lvt
VARACTOR_UNIT = 5x0.5

varactors: $(VARACTORS:%=build/va/%.osdi)

build/va/%.osdi build/records/%-$(VARACTOR_UNIT)-$(CORNER).json &: $(TOOL)
	bin/ragbias varactor fit -device $* -w $(word 1,$(subst x, ,$(VARACTOR_UNIT))) -l $(word 2,$(subst x, ,$(VARACTOR_UNIT))) -corner $(CORNER)

# Driver netlist and its prediction
driver: $(DRIVER_RECORD)

$(DRIVER_RECORD) build/netlist/driver.spice &: $(ARM_RECORD) netlist/mirror_unit.spice ragbias.settings $(TOOL)
	bin/ragbias driver size -ion $(ION) -vdd $(VDD) -tsw $(TSW) -device $(DIODE) -corner $(CORNER)

# Distributor of varactor_bias, from the varactor record and the reference's schematic
VARACTOR = sky130_fd_pr__cap_var_hvt

distributor: $(DISTRIBUTOR_RECORD)

$(DISTRIBUTOR_RECORD) build/netlist/distributor.spice &: build/records/$(VARACTOR)-$(VARACTOR_UNIT)-$(CORNER).json \
		netlist/reference.spice netlist/pnp_pair.spice netlist/mirror_unit.spice build/mag/varactor_unit.mag $(TOOL)
	bin/ragbias distributor size -varactors 4 -device $(VARACTOR) -center 1.2 -step 0.55 -ivaractor 2.925u -row build/mag/varactor_unit.mag

# GDS from Magic
build/gds/%.gds: mag/write_gds.tcl
	@mkdir -p build/gds
	rm -f $@
	CELL=$* $(MAGIC) mag/write_gds.tcl < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { echo "gds: Magic wrote no $@, see build/gds/$*.log"; exit 1; }
	@echo "gds: wrote $@"

build/gds/diode_unit.gds: mag/diode_unit.mag
build/gds/diode_array.gds: build/mag/diode_array.mag mag/diode_unit.mag
build/gds/mirror_unit.gds: mag/mirror_unit.mag
build/gds/mirror_copy.gds: build/mag/mirror_copy.mag mag/mirror_unit.mag
build/gds/mirror_array.gds: build/mag/mirror_array.mag mag/mirror_unit.mag

# Own layout checks
ringcheck: build/gds/diode_unit.gds build/gds/diode_array.gds
	$(PYTHON) checks/guard_ring.py build/gds/diode_unit.gds
	$(PYTHON) checks/guard_ring.py build/gds/diode_array.gds

# Check the kit's antenna rules on every laid-out cell of the configurations, which signoff does not
antenna: mag
	tclsh checks/antenna.tcl signoff/arm_bias.toml signoff/varactor_bias.toml

# Earlier ON-current attempts of the reference
CORNERS = tt ss ff sf fs ss_rlow ff_rhigh

# Run one attempt at every corner; an attempt may miss its row, but every point must be measured
attempt = signoff sim signoff/attempts.toml $(1) --schematic -j $(CORES) --out build/signoff/attempts_$(2) $(3) > build/signoff/attempts_$(2).txt; \
	status=$$?; cat build/signoff/attempts_$(2).txt; \
	grep -qE '^row [a-z_]+, (met|missed) ' build/signoff/attempts_$(2).txt && ! grep -q 'not measured' build/signoff/attempts_$(2).txt || \
	{ echo "attempts: $(2) was not measured at every point (signoff sim exited with $$status)"; exit 1; }

attempts: all build/bench/reference_held.spice build/bench/dc_held.spice build/netlist/reference_composite.spice
	@mkdir -p build/signoff
	$(call attempt,held,reference_untrimmed,)
	$(call attempt,held,reference_composite,-D schematic=build/netlist/reference_composite.spice)
	$(call attempt,held_dc,block_untrimmed,)
	$(call attempt,held_dc,block_composite,-D schematic=build/netlist/reference_composite.spice)

build/bench/%_held.spice: bench/%.spice
	@mkdir -p build/bench
	sed -e 's/foreach b2 0 1/foreach b2 1/' -e 's/foreach b1 0 1/foreach b1 0/' -e 's/foreach b0 0 1/foreach b0 0/' $< > $@
	@test "$$(grep -cE '^ *foreach b[012] [01]$$' $@)" = 3 || { echo "attempts: the code search of $< was not found to hold"; exit 1; }

build/netlist/reference_composite.spice: netlist/reference.spice
	@mkdir -p build/netlist
	sed -E 's/^(XR[12]_[0-9]*[02468] .*) w=1.41 l=120$$/\1 w=5.73 l=487.7/' $< > $@
	@test "$$(grep -c 'w=5.73 l=487.7$$' $@)" = 14 || { echo "attempts: expected 14 wide segments in $@"; exit 1; }

# More Monte Carlo samples of every row that has them, on a fresh draw
SAMPLES = 30
SEED = 1

mc: setup all
	signoff sim signoff/arm_bias.toml reference driver_mc mirror_pair --corner tt --samples $(SAMPLES) --seed $(SEED) -j $(CORES) --out build/signoff/mc_cells
	signoff sim signoff/arm_bias.toml dc --corner tt --samples $(SAMPLES) --seed $(SEED) -j $(CORES) --out build/signoff/mc_block

# Dc and switch benches at the crossings of MOS, resistor and capacitor corners that the specification does not lock
CROSSINGS = $(shell sed -n 's/^name = "\(x_[a-z_]*\)"$$/\1/p' signoff/crossings.toml)

crossings: setup all
	signoff sim signoff/crossings.toml dc switch --schematic --samples 0 --corner $(shell echo $(CROSSINGS) | tr ' ' ,) -j $(CORES) --out build/signoff/crossings

# Split of the top tap's spread into its sources, on 30 samples of the schematic at tt (signoff/split.toml)
split: setup all
	signoff sim signoff/split.toml split --schematic --corner tt --samples 30 -j $(CORES)
	tclsh doc/tap_split.tcl build/signoff/varactor_bias_split.sim.split/spec \
		$$(sed -n 's/.*"gp_units" *: *\([0-9]*\).*/\1/p' $(DISTRIBUTOR_RECORD)) $$(sed -n 's/.*"gc_units" *: *\([0-9]*\).*/\1/p' $(DISTRIBUTOR_RECORD))

# Plot of the distributor guide: the composite C-V of the extracted block in a committed run at tt, against its bank and the prediction
plots: setup doc/distributor/cv_tt.png

doc/distributor/cv_tt.png: doc/distributor_cv.gp doc/cv_data.tcl tests/fixtures/cv/tt_extracted.data $(DISTRIBUTOR_RECORD)
	@mkdir -p build/doc doc/distributor
	tclsh doc/cv_data.tcl tests/fixtures/cv/tt_extracted.data $(DISTRIBUTOR_RECORD) > build/doc/cv_tt.data
	gnuplot -e "data='build/doc/cv_tt.data'; out='$@'" doc/distributor_cv.gp

# Proof sweep of the driver's prediction over ON currents, each point sized and simulated in its own copy
SWEEP = 0.5m 1.5m 2m 3m 5m
SWEEP_HOLD = 4

proof-sweep: setup records varactors
	rm -rf build/sweep
	$(MAKE) -j $(CORES) $(SWEEP:%=build/sweep/%/proof.txt)
	tclsh checks/proof_sweep.tcl -hold $(SWEEP_HOLD) $(SWEEP:%=build/sweep/%)

build/sweep/%/proof.txt: $(UNIT_RECORD) $(ARM_RECORD) $(VARACTORS:%=build/va/%.osdi) checks/sweep_point.sh
	SWEEP_VDD=$(VDD) SWEEP_TSW=$(TSW) SWEEP_DEVICE=$(DIODE) bash checks/sweep_point.sh $* $(UNIT_RECORD) $(ARM_RECORD)

test: setup all
	bash tests/run

signoff: setup all ringcheck antenna
	signoff run signoff/arm_bias.toml
	signoff run signoff/varactor_bias.toml

clean:
	rm -rf build
