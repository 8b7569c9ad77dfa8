SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout test unit rtl-test signoff demo ring_sweep pair_mc draw_step array_address_full crossings plots freq_bound clean

all: rtl layout

rtl: build/rtl/ctrl_cosim.vvp

build/rtl/ctrl_cosim.vvp: rtl/ctrl.sv rtl/ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/ctrl.sv rtl/ctrl_cosim.sv

# drawn core, one magic script a cell
LAYOUT_CELLS := pfd cp latch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

# unit tests of the measurement code, the controller test, then sign-off
test: unit rtl-test signoff

unit:
	$(PYTHON) tools/gen_array.py --check
	$(PYTHON) -m pytest -q tests

rtl-test:
	sh tests/rtl/run.sh

# the other configurations (the drawn cells' and the array's) run beside cunora's, which sets
# the length of the run
CELL_CONFIGS := $(filter-out signoff/cunora.toml,$(RUN_CONFIGS))
# cunora's runs in flight: one more than the 8 cores, since the whole runs and the big-deck chain
# (tools/locked_run.py) take priority where the system allows it; the three planted faults run
# last with a share each (each ran at -j 2 of the default 8 in the CI run of 9767f68)
CUNORA_JOBS := 9

signoff: rtl layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run -j 1 --out build/signoff/$$name $$config > build/logs/signoff_$$name.log 2>&1 & \
	  pids="$$pids $$!:$$name"; \
	done; \
	echo "== signoff run -j $(CUNORA_JOBS) signoff/cunora.toml"; \
	signoff run -j $(CUNORA_JOBS) signoff/cunora.toml || status=1; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; name=$${entry#*:}; \
	  wait $$pid || status=1; \
	  echo "== signoff run signoff/$$name.toml"; cat build/logs/signoff_$$name.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# whole circuit at the typical corner
demo: rtl layout
	signoff sim signoff/cunora.toml whole --corner tt

# recorded sweeps, outside CI
ring_sweep:
	$(PYTHON) tools/ring_sweep.py

# the model's draws (seeds 101 to 103) and pair_mc's samples are different draws, so each pair
# is predicted from thresholds that the fit never saw
# puf_model runs a corner at a time, since each run starts six draw decks of its own
pair_mc: rtl layout
	signoff sim signoff/cunora.toml puf_model --corner tt,ss_cold,ff_hot -j 1 --out build/pair_mc_model
	signoff sim signoff/cunora.toml pair_mc --corner tt,ss_cold,ff_hot --samples 30 --at vdd=1.8 -j 4 --out build/pair_mc
	set -o pipefail; $(PYTHON) tools/pair_stats.py build/pair_mc build/pair_mc_model | tee build/pair_mc/pair_stats.txt

draw_step: rtl layout
	signoff sim signoff/cunora.toml draw_step --corner tt,ss_cold,ff_hot -j 1 --out build/draw_step

array_address_full:
	signoff sim signoff/array.toml array_address_full --corner tt --out build/array_address_full

# block benches at the corners where the ranges cross
crossings: rtl layout
	signoff sim benches/crossings/crossings.toml startup load_check pfd_tran cp_dc latch_tran pfd_clear -j 2 --out build/crossings

clean:
	rm -rf build

# datasheet plots from the last signoff run (needs matplotlib)
plots:
	$(PYTHON) tools/plots.py

# bounds of the frequency-error row over the ring sweep record
freq_bound:
	$(PYTHON) tools/freq_bound.py
