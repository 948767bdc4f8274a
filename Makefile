# meret-shunt: the project's commands.
#   make          the whole modulator at the typical corner (transistors), printing its bitstream mean
#   make check    the tests, then `signoff run` on every configuration in signoff/, then signoff/pending
#   make params   regenerate spice/params.spice with the loop solver
#   make test     the Python tests only
#   make bench B=ota1_loop [C=tt]   one bench at one corner, while designing
#   make layout-dac1   DAC1's layout (Magic, the kit's generators) to build/layout/dac1.gds

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)/python

.PHONY: all mod check test signoff params bench crossings blocks layout layout-dac1
all: mod

# Drawn blocks: every configuration that simulates a drawn block reads its GDS
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: layout-dac1

layout-dac1:
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/dac1.tcl > build/layout/dac1.log 2>&1 </dev/null \
	  || { cat build/layout/dac1.log; exit 1; }
	@grep "DRC errors (magic)" build/layout/dac1.log; test -s build/layout/dac1.gds

mod: layout
	@mkdir -p build
	$(SIGNOFF) sim signoff/meret_shunt.toml mod_dc --corner tt > build/mod_dc.tt.log 2>&1 || { cat build/mod_dc.tt.log; exit 1; }
	@sed -n 's/^mod_dc tt: .*idd_ua=\([-0-9.e+]*\).*mean=\([-0-9.e+]*\).*/bitstream mean at +10 mV (ideal 0.4), tt: \2\nsupply current, tt: \1 uA/p' build/mod_dc.tt.log | grep . \
	  || { cat build/mod_dc.tt.log; echo "make: the modulator gave no mean"; exit 1; }

params:
	cd python && $(PYTHON) -m meret.solver --out ../spice/params.spice $(SOLVER_ARGS)

test:
	$(PYTHON) -m pytest -q

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check:
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending (open items, not yet met or not yet built)"; \
	cat signoff/pending; \
	exit $$status

bench: layout
	$(SIGNOFF) sim signoff/meret_shunt.toml $(B) --corner $(or $(C),tt)

# The specification's crossings (outside CI): each block's shortest bench at the crossing corners
CROSSING_BENCHES := bias_loop bias_start blk_inmux ota1_loop ota1_start blk_dac1 ota2_loop blk_dac23 blk_comp blk_retime
CROSSING_CORNERS := ff_hot_lowv,ss_cold_highv,ss_rclow,ff_rchigh
crossings: layout
	@mkdir -p build
	$(SIGNOFF) sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) | tee build/crossings.log
