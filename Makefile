# fount-tally

SIGNOFF ?= signoff
CONFIG  := signoff/fount_tally.toml
PYTHON  ?= python3

.PHONY: all logic sim test signoff crossings clean

all: logic

# Build the calibration logic for d_cosim
logic:
	$(MAKE) -C logic

# Run the typical full-scale simulation
sim: logic
	$(SIGNOFF) sim $(CONFIG) full_scale_typical --corner tt

# Run the measurement tests
test:
	$(PYTHON) -m pytest -v tests

# Run the whole sign-off
signoff: logic
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
