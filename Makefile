# ============================================================================
# Makefile
# Builds the macro's generated parts from source
# ============================================================================

COSIM := build/sa_cal/sa_cal_cosim.so
RTL   := rtl/sa_cal.sv rtl/sa_cal_cosim.sv

# Compiler flags from the environment stay out of the Verilator build, so
# that no -march=native reaches g++.
unexport CFLAGS CXXFLAGS CPPFLAGS

PDK_ROOT ?= /opt/pdk
GDS      := build/gds/sense_pair.gds
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all cosim layout picture

all: cosim layout

# ----------------------------------------------------------------------------
# Calibration logic for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names its library after a .v source, so for .sv sources it writes
# ".so" and "_obj_dir", and ngspice exits with 0 when the build fails.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf $(@D)/_obj_dir $(@D)/.so $@
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module sa_cal_cosim $(abspath $(RTL)) > vlnggen.log 2>&1 < /dev/null
	test -f $(@D)/.so || { tail -n 20 $(@D)/vlnggen.log; false; }
	mv $(@D)/.so $@

# ----------------------------------------------------------------------------
# Drawn sense pair
# ----------------------------------------------------------------------------
# The GDS stays in build/. The picture in doc/ is committed and remade by hand.
layout: $(GDS)

$(GDS): layout/sense_pair.py
	mkdir -p $(@D)
	$(KLAYOUT) -r layout/sense_pair.py -rd out=$@

picture: $(GDS)
	$(KLAYOUT) -r layout/picture.py -rd gds=$(GDS) -rd out=doc/sense_pair_layout.png

# ----------------------------------------------------------------------------
# Generated netlists and benches
# ----------------------------------------------------------------------------
# Both scripts are committed beside their outputs; check that they agree.
.PHONY: setup generated macro test
setup:
	bash .ci/setup

generated:
	mkdir -p build/generated
	python3 scripts/make_array.py --out build/generated
	python3 scripts/make_macro_benches.py --out build/generated
	for file in dice_array.spice regfile.spice; do cmp cells/$$file build/generated/$$file; done
	python3 scripts/make_write_strike.py --out build/generated
	for file in macro.sp access.sp power.sp startup.sp leakage.sp write_strike.sp write_strike_copy.sp write_quiet.sp; do cmp benches/$$file build/generated/$$file; done

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------
macro: all
	signoff sim signoff/regfile.toml macro --corner typ -j 1

test: all generated
	python3 -m pytest -q tests
	python3 layout/rules.py $(GDS)
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

# ----------------------------------------------------------------------------
# Recorded sweeps, too long for CI
# ----------------------------------------------------------------------------
# The write strike with onsets in 50 ps steps, at slow and sf.
.PHONY: write-strike-sweep
write-strike-sweep: all
	mkdir -p build
	python3 scripts/make_write_strike.py --onsets 0.5 3.8 0.05 --out build/write_strike_sweep.sp
	signoff sim signoff/regfile.toml write_strike --corner slow,sf -D strike_deck=build/write_strike_sweep.sp --out build/sweep

# Each block's shortest bench at the crossing that the corners leave out:
# fast process and hot at the low supply. Slow and cold is the slow corner.
.PHONY: crossings
crossings: all
	signoff sim signoff/regfile.toml hold_strike write_strike trim startup access --corner fast --at vdd=1.08 --samples 2 --out build/crossings

# The macro bench with seeded mismatch at every corner.
.PHONY: macro-mismatch
macro-mismatch: all
	signoff sim signoff/sweeps/macro_mismatch.toml macro_mismatch --out build/macro_mismatch
