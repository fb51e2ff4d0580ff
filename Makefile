# trident

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CYCLES ?= 128

.PHONY: all rtl layout layout-plot test signoff pending check convert settle-mismatch clean FORCE

all: rtl

# Compile the logic that the transistor runs load through d_cosim
rtl: build/rtl/trident_cosim.vvp build/convert_cycles.inc

build/rtl/trident_cosim.vvp: rtl/therm_count.sv rtl/differentiator.sv rtl/trident_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Write the convert run's cycle count, renewed only when CYCLES changes
build/convert_cycles.inc: FORCE
	@mkdir -p build
	@printf '* cycles of the convert run, written by make\n.param cycles=$(CYCLES)\n' > $@.new
	@cmp -s $@.new $@ && rm -f $@.new || mv $@.new $@

# Draw the integrator core's cells from the kit's PCells (build/layout/CELL.gds)
layout:
	$(KLAYOUT_PYTHON) layout/core.py build/layout

# Plot the drawn cells into doc/img/core_cells.png, which is committed
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout doc/img/core_cells.png

test: rtl
	$(PYTHON) -m pytest -q tests

# Run every configuration whole, then show what is still open
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# Run the converter at the typical corner and print its figures (make convert CYCLES=16 for a short run)
convert: rtl
	signoff sim signoff/trident.toml convert --corner tt

# Run settle over ten mismatch seeds at tt, a design run that the sign-off leaves out (about 2 CPU-hours)
settle-mismatch:
	signoff sim signoff/design/settle_mismatch.toml settle --corner tt --samples 10 -j 4 --out build/signoff/settle_mismatch

clean:
	rm -rf build
