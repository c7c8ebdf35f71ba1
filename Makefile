# acasampleclock: one Makefile. `make test` is what CI runs before `signoff run`.
PYTHON ?= python3
BUILD  := build

.PHONY: all test unit cosim clean

all: cosim

test: cosim unit

unit:
	$(PYTHON) -m pytest -q tests

# The loop's logic as a Verilator library for ngspice's d_cosim (rule written with rtl/).
cosim:
	@echo "cosim: not built yet"

clean:
	rm -rf $(BUILD)
