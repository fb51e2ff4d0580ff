# trident

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test signoff pending check convert convert-short clean

all: rtl

# Compile the logic that the transistor runs load through d_cosim
rtl: build/rtl/trident_cosim.vvp

build/rtl/trident_cosim.vvp: rtl/therm_count.sv rtl/differentiator.sv rtl/trident_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: rtl
	$(PYTHON) -m pytest -q tests

# Run every configuration whole, then show what is still open
signoff: rtl
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# Run the converter at the typical corner and print its figures
convert: rtl
	signoff sim signoff/trident.toml convert --corner tt

# Run the first 28 cycles of the same, in about a quarter of the time
convert-short: rtl
	signoff sim signoff/trident.toml convert_short --corner tt

clean:
	rm -rf build
