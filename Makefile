# fount-tally

SIGNOFF ?= signoff
CONFIG  := signoff/fount_tally.toml
PYTHON  ?= python3

.PHONY: all logic sim test signoff crossings one-millivolt delay-terms clean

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

# Run the block benches at the crossings of the ranges (outside CI)
crossings: logic
	bash sweeps/crossings.sh

# Run 1 mV over one whole period at the fast corner (outside CI)
one-millivolt: logic
	$(SIGNOFF) sim sweeps/long.toml one_millivolt --corner fast

# Break the delay at each reversal into its terms (outside CI), CORNER=tt by default
delay-terms: logic
	$(SIGNOFF) sim sweeps/long.toml delay_terms --corner $(or $(CORNER),tt)

clean:
	rm -rf build
