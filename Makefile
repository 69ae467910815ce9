PYTHON ?= python3
# the layout scripts need the klayout module, which $PYTHON_EXE has
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/kimzo.toml
CORNER ?= tt
BENCH ?= loop
# CPU time of the loop at tt 27 C: a 20-cycle copy of its deck took 430 s beside five others, scaled
# to the run's 105.5 periods; the whole run of 0a847c7 took 36.8 minutes beside seven others
LOOP_MINUTES := 30

.PHONY: all loop deps decks test signoff check sim crossings plots clean layout layout-plot noise stream-attempts

all: decks test

# the main job: the whole circuit at the typical corner, with its three bit streams
# the streams are printed even when a row misses; the exit status then says so
loop: deps decks layout
	@echo "make loop: three channels, the normalizer and the clock generator on transistors, 100 cycles at tt 27 C"
	@echo "make loop: one ngspice run of about $(LOOP_MINUTES) CPU-minutes with nothing printed until it ends"
	@status=0; \
	signoff sim $(CONFIG) loop --corner tt --samples 0 --at temp=27 || status=$$?; \
	grep -h "^stream" build/signoff/kimzo.sim.loop/spec/loop/*/post.log || status=1; \
	if [ $$status -ne 0 ]; then \
	  echo "make loop: a row missed or the run gave no streams (exit $$status); see the 'row' lines above" >&2; \
	fi; \
	exit $$status

deps:
	$(PYTHON) -m pip install -q numpy pytest matplotlib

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

sim: decks layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# crossings of the ranges, outside CI: fast and hot at 1.62 V, slow and cold at 1.98 V
CROSSING_BENCHES := loop slope settling supply_step
crossings: decks layout
	@status=0; \
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff --samples 0 --at vdd=1.62 --at temp=85 \
	  --out build/crossings/ff_1v62_85 || status=1; \
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ss --samples 0 --at vdd=1.98 --at temp=-40 \
	  --out build/crossings/ss_1v98_m40 || status=1; \
	exit $$status

clean:
	rm -rf build .pytest_cache

# noise estimate from .noise at fixed operating points, outside CI
noise:
	$(PYTHON) scripts/noise_estimate.py

# the model's streams for the recorded attempts on the ones and transition rows, outside CI
stream-attempts:
	$(PYTHON) scripts/stream_attempts.py

# datasheet plots from the last whole run (needs matplotlib)
plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py build/signoff/kimzo/spec doc
	PYTHONPATH=. $(PYTHON) scripts/plot_return_map.py --title "loop, tt 27 C, extracted core: three channels, 100 cycles" build/signoff/kimzo/spec/loop/tt/loop.dat doc/return_map_tt.png
