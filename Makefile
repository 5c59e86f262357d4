# ----------------------------------------------------------------------
# Makefile    builds, simulates and signs off the sensor
# ----------------------------------------------------------------------

CONFIG  := signoff/loctherm.toml
RECORDS := benches/records.toml
RTL     := rtl/loctherm_logic.sv rtl/loctherm_detector.sv rtl/loctherm_dem.sv rtl/loctherm_solver.sv
CORNERS := tt ss_cold ff_hot

.PHONY: all rtl curve check-curve convert convergence supply pair-dem pair-reset core-check signoff test clean

all: rtl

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

signoff: rtl
	signoff run $(CONFIG)

# ======================================================================
# Tests of the project's own measurements
# ======================================================================

test: rtl
	tclsh tests/run.tcl

clean:
	rm -rf build
