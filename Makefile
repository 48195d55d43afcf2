# Coemix
PYTHON ?= python3
CELLS = coemix_quad coemix_quad_small coemix_quad_rows4 coemix_res_rs_rg coemix_res_rf coemix_guard_ring coemix_core
CELLS_GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all layouts layout-check wire-lvs res-check test signoff check clean

all: layouts

# Build netlists, Magic Tcl and GDS of the reference cells
layouts:
	$(PYTHON) -m coemix.build --out build

# Check centroids, end dummies and ring closure on the GDS
layout-check:
	$(PYTHON) -m coemix.layout_checks $(CELLS_GDS)

# Stand in for signoff's LVS on the bare guard ring
wire-lvs:
	$(PYTHON) -m coemix.wire_lvs coemix_guard_ring

# Hold the reference resistors against a hand calculation
res-check:
	signoff extract signoff/primitives.toml coemix_res_rs_rg coemix_res_rf
	$(PYTHON) -m coemix.resistance

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/primitives.toml
	signoff run signoff/mixer.toml

check: all
	$(PYTHON) -m pytest -q
	$(MAKE) layout-check wire-lvs res-check
	signoff run signoff/primitives.toml
	signoff run signoff/mixer.toml

clean:
	rm -rf build
