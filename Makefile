SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl test unit rtl-test signoff demo ring_sweep pair_mc array_address_full plots clean

all: rtl

rtl: build/rtl/ctrl_cosim.vvp

build/rtl/ctrl_cosim.vvp: rtl/ctrl.sv rtl/ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/ctrl.sv rtl/ctrl_cosim.sv

# unit tests of the measurement code, the controller test, then sign-off
test: unit rtl-test signoff

unit:
	$(PYTHON) tools/gen_array.py --check
	$(PYTHON) -m pytest -q tests

rtl-test:
	sh tests/rtl/run.sh

signoff: rtl
	@status=0; for config in $(RUN_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# whole circuit at the typical corner
demo: rtl
	signoff sim signoff/cunora.toml whole --corner tt

# recorded sweeps, outside CI
ring_sweep:
	$(PYTHON) tools/ring_sweep.py

pair_mc:
	signoff sim signoff/cunora.toml pair_mc --corner tt --samples 30 -j 4 --out build/pair_mc

array_address_full:
	signoff sim signoff/cunora.toml array_address_full --corner tt --out build/array_address_full

clean:
	rm -rf build

# datasheet plots from the last signoff run (needs matplotlib)
plots:
	$(PYTHON) tools/plots.py
