PYTHON ?= python3
# the layout scripts need the klayout module, which $PYTHON_EXE has
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/kimzo.toml
CORNER ?= tt
BENCH ?= loop

.PHONY: all loop deps decks test signoff check sim plots clean layout layout-plot

all: decks test

# the main job: the whole circuit at the typical corner, with its three bit streams
loop: deps decks
	signoff sim $(CONFIG) loop --corner tt --samples 0 --at temp=27
	@grep -h "^stream" build/signoff/kimzo.sim.loop/spec/loop/*/post.log

deps:
	$(PYTHON) -m pip install -q numpy pytest

decks: benches/settling.sp

benches/settling.sp: benches/settling_gen.py
	$(PYTHON) benches/settling_gen.py

# core layout, drawn by layout/kimzo_core.py
layout:
	@$(LAYOUT_PYTHON) -c "import klayout.db" || { echo "make layout: $(LAYOUT_PYTHON) has no klayout module" >&2; exit 1; }
	mkdir -p build/gds && rm -f build/gds/kimzo_core.gds
	$(LAYOUT_PYTHON) layout/kimzo_core.py build/gds/kimzo_core.gds

layout-plot: layout
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/gds/kimzo_core.gds doc/kimzo_core_layout.png 1000

test:
	$(PYTHON) -m pytest -q tests

signoff: decks layout
	signoff run $(CONFIG)
	signoff run signoff/kimzo_core.toml

check: deps test signoff

sim: decks
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

clean:
	rm -rf build .pytest_cache

# datasheet plot from the last whole run (needs matplotlib)
plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_return_map.py --title "loop, tt 27 C, schematic: three channels, 100 cycles" build/signoff/kimzo/spec/loop/tt/loop.dat doc/return_map_tt.png
