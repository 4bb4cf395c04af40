# Calibration logic build

ROOT    := $(abspath ..)
BUILD   := $(ROOT)/build/logic
SOURCES := $(abspath calibration.sv calibration_cosim.sv)
LIBRARY := $(BUILD)/calibration_cosim.so
VLNGGEN := ngspice vlnggen

.PHONY: all lint smoke search clean

all: $(LIBRARY)

# Build the d_cosim library through vlnggen
# vlnggen names its output after the first argument ending in .v and finds
# no name in *.sv files, so the wrapper is linked in under a .v name. It
# quits with status 0 on a Verilator error, so the library is checked after.
$(LIBRARY): $(SOURCES) Makefile
	@echo "building $@"
	rm -rf $(BUILD)/calibration_cosim_obj_dir $@
	mkdir -p $(BUILD)
	ln -sf $(abspath calibration_cosim.sv) $(BUILD)/calibration_cosim.v
	cd $(BUILD) && $(VLNGGEN) -- --top-module calibration_cosim -Wall --build-jobs 2 \
		$(abspath calibration.sv) calibration_cosim.v < /dev/null
	test -f $@

# Check the sources
lint:
	verilator --lint-only -Wall --top-module calibration_cosim $(SOURCES)

# Run the short co-simulation deck
smoke: $(LIBRARY)
	cd $(ROOT) && ngspice -b tests/cases/cosim_smoke.sp

# Run the full search against a trim-dependent rate
search: $(LIBRARY)
	cd $(ROOT) && ngspice -b tests/cases/cosim_search.sp

clean:
	rm -rf $(BUILD)
