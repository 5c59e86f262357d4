# ----------------------------------------------------------------------
# Makefile    builds, simulates and signs off the sensor
# ----------------------------------------------------------------------

CONFIG          := signoff/loctherm.toml
RECORDS         := benches/records.toml
RTL             := rtl/loctherm_logic.sv rtl/loctherm_detector.sv rtl/loctherm_dem.sv rtl/loctherm_solver.sv
CORNERS         := tt ss_cold ff_hot
CROSSED         := benches/crossed.toml
CROSSED_CORNERS := ss_cold_fast_passives,ff_hot_low_slow_passives,ss_hot_high,ff_cold_low

MAGICRC         := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CELLS      := ring coarse_counter latch_bank
CORE_GDS        := $(CORE_CELLS:%=build/core/%.gds)

.PHONY: all rtl core core-plot curve check-curve convert convergence supply pair-dem pair-reset core-check sizing crossed signoff test clean

all: rtl core

# ======================================================================
# Logic for d_cosim
# ======================================================================

rtl: build/rtl/loctherm_logic.vvp build/rtl/detector_probe.vvp

build/rtl/loctherm_logic.vvp: rtl/loctherm_cosim.sv $(RTL) rtl/loctherm_curve.svh
	mkdir -p build/rtl
	iverilog -g2012 -Irtl -o $@ rtl/loctherm_cosim.sv $(RTL)

# The detector bench reads the running window count through its own wrapper
build/rtl/detector_probe.vvp: benches/detector_probe.sv rtl/loctherm_cosim.sv $(RTL) rtl/loctherm_curve.svh
	mkdir -p build/rtl
	iverilog -g2012 -Irtl -o $@ benches/detector_probe.sv rtl/loctherm_cosim.sv $(RTL)

# ======================================================================
# Drawn core
# ======================================================================

core: $(CORE_GDS)

$(CORE_GDS) &: scripts/core_layout.tcl
	rm -rf build/core
	mkdir -p build/core
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/core_layout.tcl > build/core/layout.log 2>&1 \
	  || { cat build/core/layout.log; exit 1; }
	grep ' um$$' build/core/layout.log
	for gds in $(CORE_GDS); do test -s $$gds || { echo "core: $$gds was not written"; exit 1; }; done

# The datasheet's plot of the drawn core, committed with this rule
core-plot: core
	$(PYTHON_EXE) scripts/core_plot.py doc/core_layout.png $(CORE_GDS)

# ======================================================================
# Solver curve from the pair
# ======================================================================

curve:
	tclsh scripts/curve.tcl

check-curve:
	mkdir -p build/records
	tclsh scripts/curve.tcl --check | tee build/records/check-curve.txt

# ======================================================================
# Benches
# ======================================================================

convert: rtl
	signoff sim $(RECORDS) conversion --corner tt

# The conversion at tt with the time step bound halved, against the bound of
# every bench
convergence: rtl
	mkdir -p build/records
	signoff sim $(RECORDS) conversion --corner tt > build/records/conversion-tt.txt & \
	signoff sim $(RECORDS) conversion_fine --corner tt > build/records/conversion-fine-tt.txt & \
	wait
	tclsh scripts/convergence.tcl \
	  build/signoff/loctherm-records.sim.conversion/spec/conversion/tt/run.log \
	  build/signoff/loctherm-records.sim.conversion_fine/spec/conversion_fine/tt/run.log \
	  | tee build/records/convergence.txt

supply: rtl
	mkdir -p build/records
	signoff sim $(RECORDS) supply --corner tt,ss_cold,ff_hot --at temp=27 | tee build/records/supply.txt

pair-dem:
	mkdir -p build/records
	for corner in $(CORNERS); do \
	  signoff sim $(RECORDS) pair_dem --corner $$corner --at temp=-40,125 || exit 1; \
	done | tee build/records/pair-dem.txt

pair-reset:
	mkdir -p build/records
	for corner in $(CORNERS); do \
	  signoff sim $(RECORDS) pair_reset --corner $$corner --samples 0 || exit 1; \
	done | tee build/records/pair-reset.txt

core-check:
	mkdir -p build/records
	signoff sim $(RECORDS) core_check --corner tt,ss_cold,ff_hot | tee build/records/core-check.txt

# The drawn core's sizing benches, on the schematics with wire estimates
sizing:
	mkdir -p build/records
	for bench in ring_sizing coarse_counter_sizing latch_bank_sizing; do \
	  signoff sim $(RECORDS) $$bench --corner tt,ss_cold,ff_hot --schematic --samples 0 || exit 1; \
	done | tee build/records/sizing.txt

# Each block's shortest bench at the crossed corners. The start-up and
# stability rows name their own temperatures, so those benches are held to
# the crossing's temperature one corner at a time.
crossed: rtl
	mkdir -p build/records
	( for crossing in ss_cold_fast_passives:-40 ff_hot_low_slow_passives:125 ss_hot_high:125 ff_cold_low:-40; do \
	    for bench in startup stability; do \
	      signoff sim $(CROSSED) $$bench --corner $${crossing%:*} --at temp=$${crossing#*:} --samples 0 || exit 1; \
	    done; \
	  done; \
	  for bench in vtoi pair_mirror ring_check detector; do \
	    signoff sim $(CROSSED) $$bench --corner $(CROSSED_CORNERS) --samples 0 || exit 1; \
	  done ) | tee build/records/crossed.txt

signoff: rtl
	signoff run $(CONFIG)

# ======================================================================
# Tests of the project's own measurements
# ======================================================================

test: rtl
	tclsh tests/run.tcl

clean:
	rm -rf build
