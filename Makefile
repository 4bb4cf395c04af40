# fount-tally

SIGNOFF ?= signoff
CONFIG  := signoff/fount_tally.toml
PYTHON  ?= python3
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

OPENVAF ?= openvaf

.PHONY: all logic layout model layout-png plots sim test signoff crossings one-millivolt delay-terms transfer logic-reset logic-flow clean

all: logic layout model

# Draw integrator_core: build/layout/integrator_core.gds, which is never committed
layout:
	$(KLAYOUT) -zz -r layout/integrator_core.py

# Render the committed picture doc/integrator_core_layout.png from that GDS
layout-png: layout
	$(KLAYOUT) -zz -r layout/integrator_core_png.py

# Compile the Verilog-A model for ngspice: build/model/fount_tally.osdi
model:
	mkdir -p build/model
	$(OPENVAF) model/fount_tally.va -o build/model/fount_tally.osdi

# Build the calibration logic for d_cosim
logic:
	$(MAKE) -C logic

# Run the typical full-scale simulation
sim: logic layout model
	$(SIGNOFF) sim $(CONFIG) full_scale_typical --corner tt

# Run the measurement tests
test:
	$(PYTHON) -m pytest -v tests

# Run the whole sign-off
signoff: logic layout model
	$(SIGNOFF) run $(CONFIG)

# Run the block benches at the crossings of the ranges (outside CI)
crossings: logic layout
	bash sweeps/crossings.sh

# Run 1 mV over one whole period at the fast corner (outside CI)
one-millivolt: logic layout
	$(SIGNOFF) sim sweeps/long.toml one_millivolt --corner fast

# Run the whole circuit at seven inputs at each corner against the model (outside CI),
# writing build/transfer_CORNER.txt; every corner runs even when one has a stopped run
transfer: logic layout model
	status=0; for corner in tt slow fast; do \
		$(SIGNOFF) sim sweeps/long.toml transfer --corner $$corner || status=1; \
		cp build/signoff/long.sim.transfer/spec/transfer/$$corner/transfer.txt build/transfer_$$corner.txt || status=1; \
	done; exit $$status

# Break the delay at each reversal into its terms (outside CI), CORNER=tt by default
delay-terms: logic layout
	$(SIGNOFF) sim sweeps/long.toml delay_terms --corner $(or $(CORNER),tt)

# Run the calibration logic's reset test in Icarus
logic-reset:
	bash benches/logic_reset.sh

# Take the calibration logic through the stock flow into build/logic_flow
logic-flow:
	bash benches/logic_flow.sh

clean:
	rm -rf build

# Redraw the datasheet's plots from model sweeps at each corner (outside CI)
PLOT_RUNS := build/signoff/fount_tally.sim.linearity/spec/linearity
plots: logic layout model
	for corner in tt slow fast; do \
		$(SIGNOFF) sim $(CONFIG) linearity --corner $$corner || exit 1; \
		cp $(PLOT_RUNS)/$$corner/points.txt build/linearity_$$corner.txt || exit 1; \
	done
	$(SIGNOFF) sim sweeps/long.toml temperature --corner tt
	$(PYTHON) doc/plots.py --linearity tt build/linearity_tt.txt --linearity slow build/linearity_slow.txt \
		--linearity fast build/linearity_fast.txt \
		--temperature build/signoff/long.sim.temperature/spec/temperature/tt/temperature.txt
