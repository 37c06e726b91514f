PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff corners layout layout-png clock-high-fast crossings plots flow

sim: layout
	signoff sim signoff/eurythm.toml clock --corner tt

corners: layout
	signoff sim signoff/eurythm.toml clock --corner tt,ss_cold,ss_hot,ff_cold -j 4

# clock_high at the corners that CI leaves out
clock-high-fast: layout
	signoff sim signoff/eurythm.toml clock_high --corner tt,ff_cold -j 2 --out build/clock-high-fast

# each block's shortest bench where process, passives, supply and temperature cross
CROSSINGS := ff_hot_low,ss_cold_rc_low,ff_hot_rc_high

crossings: layout
	signoff sim benches/crossings.toml xo detector bandgap_loop bandgap_start polyphase limiter limiter_loop limcomb enable \
		--corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

layout: build/layout/polyphase.gds

build/layout/polyphase.gds: layout/polyphase.py scripts/polyphase_netlist.py
	$(PYTHON_EXE) layout/polyphase.py

layout-png: layout/polyphase.png

layout/polyphase.png: build/layout/polyphase.gds layout/polyphase_png.py
	$(PYTHON_EXE) layout/polyphase_png.py

# datasheet curves from the last signoff run of signoff/eurythm.toml (needs matplotlib)
plots:
	$(PYTHON) scripts/datasheet_plots.py

# gm_search through the stock OpenROAD flow, by hand, in build/flow
flow:
	$(PYTHON) scripts/flow_bench.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff
