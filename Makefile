PYTHON ?= python3
CONFIG := signoff/kimzo.toml
CORNER ?= tt
BENCH ?= loop

.PHONY: all loop deps decks test signoff check sim crossings plots clean

all: decks test

# the main job: the whole circuit at the typical corner, with its three bit streams
# the streams are printed even when a row misses; the exit status then says so
loop: deps decks
	@status=0; \
	signoff sim $(CONFIG) loop --corner tt --samples 0 --at temp=27 || status=$$?; \
	grep -h "^stream" build/signoff/kimzo.sim.loop/spec/loop/*/post.log || status=1; \
	if [ $$status -ne 0 ]; then \
	  echo "make loop: a row missed or the run gave no streams (exit $$status); see the 'row' lines above" >&2; \
	fi; \
	exit $$status

deps:
	$(PYTHON) -m pip install -q numpy pytest

decks: benches/settling.sp

benches/settling.sp: benches/settling_gen.py
	$(PYTHON) benches/settling_gen.py

test:
	$(PYTHON) -m pytest -q tests

signoff: decks
	signoff run $(CONFIG)

check: deps test signoff

sim: decks
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# crossings of the ranges, outside CI: fast and hot at 1.62 V, slow and cold at 1.98 V
CROSSING_BENCHES := loop slope settling supply_step
crossings: decks
	@status=0; \
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff --samples 0 --at vdd=1.62 --at temp=85 \
	  --out build/crossings/ff_1v62_85 || status=1; \
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ss --samples 0 --at vdd=1.98 --at temp=-40 \
	  --out build/crossings/ss_1v98_m40 || status=1; \
	exit $$status

clean:
	rm -rf build .pytest_cache

# datasheet plot from the last whole run (needs matplotlib)
plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_return_map.py --title "loop, tt 27 C, schematic: three channels, 100 cycles" build/signoff/kimzo/spec/loop/tt/loop.dat doc/return_map_tt.png
