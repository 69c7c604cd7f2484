# ============================================================================
# Makefile
# Builds the macro's generated parts from source
# ============================================================================

COSIM := build/sa_cal/sa_cal_cosim.so
RTL   := rtl/sa_cal.sv rtl/sa_cal_cosim.sv

# Compiler flags from the environment stay out of the Verilator build, so
# that no -march=native reaches g++.
unexport CFLAGS CXXFLAGS CPPFLAGS

.PHONY: all cosim

all: cosim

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
	for file in macro.sp access.sp power.sp startup.sp leakage.sp; do cmp benches/$$file build/generated/$$file; done

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------
macro: all
	signoff sim signoff/regfile.toml macro --corner typ -j 1

test: all generated
	python3 -m pytest -q tests
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done
