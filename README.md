# Kimzo

Kimzo is a three-bit true random number source for the 1.8 V domain of a SKY130 microcontroller.
Three switched-current channels iterate the discrete-time chaos map

    X(n+1) = B(n)·X(n) − A·sgn(X(n)),   A = 10 µA,   B(n) = 1.2 + 0.2·D(n)

once per clock at 10 MHz, and the sign decision of each channel is one output bit stream. A
normalizer of kit standard cells maps the three bits of cycle n to the slope code D(n + 1) that all
three channels use in the next cycle. The map, the channel architecture and the normalizer's
majority equation follow *Switched-Current 3-Bit CMOS 4.0-MHz Wideband Random Signal Generator*
(Wang, Huang, Cheng and Hu, IEEE JSSC), sections on the chaotic map and the normalizer.

ngspice transients are noiseless, so every stream shown here is deterministic chaos started from
three different reset seeds. In silicon the device noise of the comparators and memory cells seeds
the orbit, and that noise has not been estimated yet.

## Block diagram

    iref ──> kimzo_bias ══ pbias pcas nbias ncas ══> three channels, clock generator
    clk, rst_n ──> kimzo_clkgen ── ph1 ph2 ph1s trk rsk and complements ──> three channels

    kimzo_channel (three instances)
      kimzo_core: cell 1 (tracks xin in ph1) ─ copy switch (ph2) ─ cell 2 ─> xo
                                                    cell 2's held gate ─> slope mirror ─> bo
      kimzo_steer: xo to the comparator in ph1s; then xo + bo ∓ A into xin (trk)
      kimzo_comp:  integrates xo on the sense node in ph1s, latches s(n) ─> dout
    dout1..3 ──> kimzo_norm (maj3, xor3, code register, force muxes) ── D1 D0 ──> slope mirrors

| Block | File | Contents |
|---|---|---|
| kimzo_bias | spice/kimzo_bias.spice | Cascode bias lines from the 10 µA reference, which enters on nbias, each decoupled to its own rail (about 16 pF on pbias) |
| kimzo_memcell | spice/kimzo_memcell.spice | Second-generation switched-current cell, five nfet_01v8_lvt units at J = 40 µA, cascodes, transmission gate with half-size dummies |
| kimzo_mirror | spice/kimzo_mirror.spice | 1 + D0 + 2·D1 units on cell 2's held gate, each with a matched p unit that cancels its share of J at a common node, so only X/5 a unit is steered to bo or the dump |
| kimzo_core | spice/kimzo_core.spice, layout/kimzo_core.py | Cell 1, the copy switch, cell 2 and the slope mirror; the drawn block, simulated extracted |
| kimzo_steer | spice/kimzo_steer.spice | Routes of xo and bo, the ±A steering (the +A source steered by pfets), the dump (a diode-connected copy of a memory cell) and the reset seeds |
| kimzo_comp | spice/kimzo_comp.spice | Current comparator: clamped sense node reset to the cells' level, preamp with a servo-set current, latch, decision register |
| kimzo_norm | spice/kimzo_norm.spice | Kit cells: maj3, xor3, two dfrtp code registers on the falling clock edge, mux2 test force |
| kimzo_clkgen | spice/kimzo_clkgen.spice | Kit cells and bias-starved MIM delays: non-overlapping ph1 and ph2, the sense window, reset synchronizer |
| kimzo_channel, kimzo_top | spice/ | Wiring only |

## Ports of kimzo_top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | input | 10 µA reference current into the IP |
| clk | input | 10 MHz clock, 50% duty |
| rst_n | input | Low: the channels track their seeds (+A/4, −A/2, +3A/4) and the slope code is 0. Hold it low for at least 3 µs after iref starts, while the decoupled bias lines settle |
| d_force_en, d_force1, d_force0 | input | Test: forces the slope code |
| dout1, dout2, dout3 | output | Bit streams, valid about 15 ns after the rising edge of clk |

## Timing

The period is 100 ns. ph1 is clk high and ph2 is clk low, with non-overlap gaps of 2.2 ns (ff) to
4.2 ns (ss). In ph2 cell 2 copies X(n) from cell 1. The sense window ph1s opens when ph2 ends, so
cell 2's held current reaches the comparator through the gap, and closes 4.4 ns (ff) to 8 ns (ss)
into ph1. The sense reset stays on for two gate delays after the window opens, so xo and the sense
node start together from the reference level, and the comparator's latch decides three gate delays
(about 1.4 ns at tt) after the window closes. In the rest of ph1 (trk, at least 37 ns) xo, bo and
the steering current −A·s(n) flow into xin, and cell 1 tracks X(n + 1). The slope code registers
take the normalizer of the bits on the falling clock edge, about 35 ns after dout settled, so a new
code reaches the mirrors while cell 2 tracks and bo dumps, and D(n + 1) is a function of dout(n). A consumer samples
dout on the rising edge of clk.

## Results

Figures are from the whole `signoff run` of this revision, on schematics with junction areas and
estimated wire loads (the core is not drawn yet). The limits are the specification's; the full table
with every corner is build/signoff/kimzo/spec/table.md after a run.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_typical: map error, three channels | ≤ 5% | 3.02% | loop, tt 27 C | met |
| function_corners: map error | ≤ 5% | 1.6% to 56% | loop, six corner and temperature points | 2 of 6 met |
| decisions | 0 | 0 to 23 | loop, six points | 4 of 6 met |
| streams_distinct | ≥ 20 | 0 to 52 | loop, six points | 4 of 6 met |
| x_bound: peak X over A | ≤ 1.12 | 1.00 to 5.9 | loop, six points | 2 of 6 met |
| bits_toggle | ≥ 1 | 0 to 70 | loop, six points | 4 of 6 met |
| power | ≤ 2.7 mW | 1.15 mW | loop, tt 27 C | met |
| b_ratio: worst B error | ≤ 3% | 0.74% to 52% | slope, six points | 2 of 6 met |
| b_ratio_mismatch | ≤ 3% | 0.75% to 6.6% | slope, tt, 10 samples | 8 of 10 met |
| settling | ≤ 45 ns | 88.8 ns | settling, ss -40 C (no figure at ss 85 C) | missed |
| supply_step | ≤ 1% of A | 4.8% to 47.7% | supply_step, six points | missed |
| comparator_offset (mean + 3 sigma) | ±5% of A | 1.62% (tt), 2.01% (ss), 2.15% (ff) | comparator, 30 samples each, from `signoff sim` after that run | met |
| clock_20mhz (stretch) | ≤ 5% | 4.34% | loop20, tt | met |
| code_timing (project row) | 0 | 0 to 3 | loop, six points | 5 of 6 met |
| clock_gap12, clock_gap21 (project rows) | ≥ 2 ns | 2.25 ns worst | clkgen, ff 85 C | met |
| norm_code, norm_reset (project rows) | 0 | 0 to 2, 0 | norm, six points | 5 of 6, 6 of 6 met |

![Return map at tt](doc/return_map_tt.png)

The return map above is X(n + 1) against X(n) of the three channels in the loop bench at tt and
27 C (schematic), each point coloured by the slope code of its cycle, over the ideal map for each
code. `make plots` redraws it from the last whole run with scripts/plot_return_map.py, which needs
matplotlib.

Every figure is from the schematic netlist. The three cold or slow failures have known causes
recorded in doc/design_notes.rst, and every unmet row stands in signoff/pending with its best
figure. The model, test logic and layout rows are not built yet.

## Use

Two commands set up a fresh machine and run everything. The main job simulates the whole circuit at
the typical corner and prints its figures and the three bit streams:

    make loop

The tests, which CI runs, are the measurement scripts' unit tests followed by the whole sign-off:

    make check

`make loop` prints its figures and the three streams in every case, and then exits non-zero, with
a message, when one of the loop's rows missed at tt 27 C. `make sim BENCH=slope CORNER=ss` runs one
bench at one corner while designing, and `make crossings` runs loop, slope, settling and supply_step
at the crossings of the ranges (below), outside CI. The benches are plain
ngspice decks in benches/, their shared fixtures are in benches/lib/, and benches/settling.sp is
generated by benches/settling_gen.py.

## Crossings

The crossings of the specification's ranges are run outside CI by `make crossings`: fast and hot at
the low supply (ff, 1.62 V, 85 C) and slow and cold at the high supply (ss, 1.98 V, -40 C). The ff
crossing was run on the revision before the comparator repair and the second layout revision
(extracted core, first drawing), with these results:

| Row | Limit | ff, 1.62 V, 85 C |
|---|---|---|
| map error | ≤ 5% | 0.78% |
| wrong decisions | 0 | 0 |
| streams distinct | ≥ 20 | 43 |
| peak X over A | ≤ 1.12 | 1.01 |
| power | ≤ 2.7 mW | 1.08 mW |
| B error | ≤ 3% | 1.87% |
| settling | ≤ 45 ns | 14.0 ns |
| supply step | ≤ 1% of A | 4.22% (missed) |
| code timing | 0 | 0 |

The ss crossing at 1.98 V and -40 C was started and stopped to free the machine for the whole run,
so it has no figures yet.

## Layout

The core (both memory cells, the copy switch and the slope mirror) is drawn by
layout/kimzo_core.py, a klayout.db script that `make layout` runs with $PYTHON_EXE into
build/gds/kimzo_core.gds. `make layout-plot` redraws doc/kimzo_core_layout.png with
scripts/plot_layout.py. signoff/kimzo_core.toml runs DRC (the kit's KLayout deck and Magic), LVS,
capacitance extraction and the slope bench on the extracted core, and signoff/kimzo.toml simulates
the extracted core in every bench.

![Core layout](doc/kimzo_core_layout.png)

## Sign-off

The project needs `signoff`, the team's sign-off command, and ngspice 45 with the SKY130 PDK under
$PDK_ROOT. `signoff run signoff/kimzo.toml` holds every bench to the specification's limits, which
signoff/kimzo.limits.toml copies exactly. Only a run whose last line is SIGNOFF PASS is signed off.
Until then the run ends in SIGNOFF OPEN, and signoff/pending lists every row that is not met or not
built, with its reason and best figure.

CPU time of one whole run on 8 cores (40 minutes of wall time), taken from the start and end
times of each run folder under build/signoff/kimzo/spec:

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| loop | 11 | 116.9 | 19.7 |
| loop20 | 1 | 6.5 | 6.5 |
| slope | 16 | 25.3 | 2.8 |
| settling | 2 | 3.7 | 1.9 |
| supply_step | 6 | 9.5 | 2.3 |
| comparator | 90 | 115.5 | 1.6 |
| clkgen | 6 | 2.9 | 0.5 |
| norm | 6 | 0.5 | 0.1 |

## Not built yet

The real-number SystemVerilog model of the map, its 20,000-bit streams, the production test logic
and its flow, the drawn and extracted core, and the planted faults are not built. Their rows stand
in signoff/pending. The crossing runs outside CI (slow and cold, fast and hot at 1.62 V) have not
been made.

## Documents

doc/design_review.rst holds the review findings and their covers. doc/design_notes.rst holds the
design failures met so far, with their causes and fixes.
