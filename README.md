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
the orbit. An estimate from .noise (make noise) gives about 1.1% of A a cycle from the two memory
cells and under 0.1% of A from the comparator; doc/datasheet.rst has the figures and their run.

doc/datasheet.rst is the IP's reference manual: ports, timing, the slope code, every row of the
specification at every corner, the production test mode, the noise estimate and the plots.

## Block diagram

    iref ──> kimzo_bias ══ pbias pcas nbias ncas, quiet hold rail vddh ══> three channels, clock generator
    clk, rst_n ──> kimzo_clkgen ── ph1 ph2 (on vddh), ph1s trk rsk and complements ──> three channels

    kimzo_channel (three instances)
      kimzo_core: cell 1 (tracks xin in ph1) ─ copy switch (ph2) ─ cell 2 ─> xo
                                                    cell 2's held gate ─> slope mirror ─> bo
      kimzo_steer: xo to the comparator in ph1s; then xo + bo ∓ A into xin (trk)
      kimzo_comp:  integrates xo on the sense node in ph1s, latches s(n) ─> dout
    dout1..3 ──> kimzo_norm (maj3, xor3, code register, force muxes) ── D1 D0 ──> slope mirrors

| Block | File | Contents |
|---|---|---|
| kimzo_bias | spice/kimzo_bias.spice | Cascode bias lines from the 10 µA reference, which enters on nbias, each decoupled to its own rail (about 16 pF on pbias); ncas comes from a 40 µA leg, so the cascodes' signal kicks leave it no memory. The quiet hold rail vddh: 6 kΩ into 267 pF of nfet gates (1.37 µs at 85 C), with a start-up diode |
| kimzo_memcell | spice/kimzo_memcell.spice | Second-generation switched-current cell, five nfet_01v8_lvt units at J = 40 µA, cascodes, transmission gate with half-size dummies; the switch pfets' n-well is on vddh |
| kimzo_mirror | spice/kimzo_mirror.spice | 1 + D0 + 2·D1 units on cell 2's held gate, each with a matched p unit that cancels its share of J at a common node, so only X/5 a unit is steered to bo or the dump |
| kimzo_core | spice/kimzo_core.spice, layout/kimzo_core.py | Cell 1, the copy switch, cell 2 and the slope mirror; the drawn block, simulated extracted |
| kimzo_steer | spice/kimzo_steer.spice | Routes of xo and bo (4 µm lvt nfet halves into xin and the dump), the ±A steering (the +A source steered by pfets), the dump (a diode-connected copy of a memory cell) and the reset seeds |
| kimzo_comp | spice/kimzo_comp.spice | Current comparator: clamped sense node reset to the cells' level, preamp with a servo-set current, latch, decision register |
| kimzo_norm | spice/kimzo_norm.spice | Kit cells: maj3, xor3, two dfrtp code registers on the falling clock edge, mux2 test force |
| kimzo_clkgen | spice/kimzo_clkgen.spice | Kit cells and bias-starved MIM delays: non-overlapping ph1 and ph2, whose four final drivers run from vddh, the sense window, reset synchronizer |
| kimzo_channel, kimzo_top | spice/ | Wiring only |

## Ports of kimzo_top

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | input | 10 µA reference current into the IP |
| clk | input | 10 MHz clock, 50% duty |
| rst_n | input | Low: the channels track their seeds (+A/4, −A/2, +3A/4) and the slope code is 0. Hold it low for at least 5 µs after vdd and iref have reached their final levels, while the decoupled bias lines and the hold rail settle. Released 5 µs after the start of a 3 µs supply ramp, the hold rail has not settled at ss -40 C and the first cycles of the streams are wrong. Asserting it also clears an orbit that a disturbance has pushed beyond A/(B − 1), which can otherwise hold its stream constant |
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

Every figure below comes from the whole `.ci/run` of commit 0a847c7 (clean clone, empty HOME, this
8-core machine). It ended in SIGNOFF OPEN for signoff/kimzo.toml, with 28 of 30 rows met and the
two missed rows on the pending list, all four planted faults caught, and SIGNOFF PASS for
signoff/kimzo_core.toml. The netlist is the one that the quiet hold rail brought in, and the
commits after that run change only documents, plots, comments and the reasons in signoff/pending.

kimzo_core is simulated from its extracted layout (capacitance only) in every transistor bench,
and every other block from its schematic with junction areas and estimated wire loads. The
stream rows come from the real-number model with parameters from block runs on the extracted core.
The six points are tt, ss and ff at -40 C and 85 C.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_typical: map error, three channels | ≤ 5% | 1.95% | loop, tt 27 C | met |
| function_corners: map error | ≤ 5% | 1.61% to 2.22% | loop, six points | met |
| decisions | 0 | 0 | loop, six points | met |
| streams_distinct | ≥ 20 | 36 to 52 | loop, six points | met |
| x_bound: peak X over A | ≤ 1.12 | 1.01 to 1.04 | loop, six points | met |
| x_bound_mismatch | ≤ 1.12 | 0.99 to 1.03 | loop, tt, 4 samples | met |
| bits_toggle | ≥ 1 | 67 to 71 | loop, six points | met |
| power | ≤ 2.7 mW | 1.25 mW | loop, tt 27 C | met |
| b_ratio: worst B error | ≤ 3% | 0.97% to 1.65% | slope, six points | met |
| b_ratio_mismatch | ≤ 3% | 0.97% to 1.28% | slope, tt, 10 samples | met |
| settling | ≤ 45 ns | 37.9 ns (-40 C), 27.1 ns (85 C) | settling, ss | met |
| supply_step | ≤ 1% of A | 0.63% to 2.98% | supply_step, six points | missed |
| comparator_offset (3 sigma about the mean) | ±5% of A | -0.40% to 1.99% (tt), 0.55% to 3.15% (ss), -0.76% to 1.96% (ff) | comparator, 30 samples, schematic | met |
| model_agreement | ≤ 2% of A | 0.91% (tt), 1.49% (ss), 1.12% (ff) | model | met |
| longest_run | ≤ 33 | 3 | model, tt, ss, ff at ±5% offset | met |
| ones_fraction | 0.45 to 0.55 | 0.465 to 0.525 | model, tt, ss, ff at ±5% offset | met |
| transition_fraction | 0.46 to 0.54 | 0.735 to 0.746 | model, tt, ss, ff at ±5% offset | missed |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | test_logic | met |
| logic_slack_slow, logic_slack_fast | ≥ 0 ns | 0.668 ns, 0.241 ns | test_flow, 5% derate | met |
| logic_routed | 0 | 0 | test_flow | met |
| clock_20mhz (stretch) | ≤ 5% | 2.00% | loop20, tt 27 C, 50 cycles | met |
| spectrum_flat (stretch) | ≤ 3 dB | 14.2 to 16.1 dB | model, tt, ss, ff | missed |
| code_timing (project row) | 0 | 0 | loop, six points | met |
| code_hold, norm_code, norm_reset (project rows) | 0 | 0 | norm, six points | met |
| clock_modes, clock_gap12, clock_gap21 (project rows) | 0, ≥ 2 ns | 0, 2.25 ns worst (ff 85 C) | clkgen, six points | met |
| hold_rail (project row) | ≤ 0.5% of A | 0.29% (-40 C), 0.11% (85 C) | supply_step, tt | met |
| b_ratio_core (kimzo_core.toml) | ≤ 3% | 1.05% | slope, tt, extracted | met |

The supply step reads 1.00% (tt), 0.72% (ss) and 0.63% (ff) at -40 C and 2.65% to 2.98% at 85 C.
The hold rail sits 15.4 to 16.5 mV below vdd with the lines of three channels switching (loop, mean
over the second half of the run, six points and tt 27 C).

signoff/kimzo_core.toml ends in SIGNOFF PASS in the same run: the kit's KLayout DRC and Magic DRC
with no error, LVS match, extraction, b_ratio_core and the planted layout fault, which LVS catches.
The planted fault hold_line_driver_on_vdd moves rail_pct to 1.32% at tt -40 C and 0.98% at tt 85 C,
and the faults check catches all four planted faults.

The +A source is 5% stronger than the -A sink, which brings the model's ones fraction from 0.446
up to 0.465 at -5% comparator offset and adds about 1% of A to the map error, since the error is
judged against one A for both signs. The missed rows stand in signoff/pending with their best
figures. supply_step has three recorded attempts in doc/design_notes.rst (the quiet hold rail), and
transition_fraction three. The transition fraction misses because the map's sign stream is
anti-persistent. The comparator bench and the model bench take their phases from ideal sources at
the clkgen bench's edge times, the phase lines at the level of vddh, so their figures do not
include kimzo_clkgen's own skews.

![Return map at tt](doc/return_map_tt.png)

The return map above is X(n + 1) against X(n) of the three channels in the loop bench at tt and
27 C (extracted core, the whole run above), each point coloured by the slope code of its cycle,
over the ideal map for each code. `make plots` redraws it and the datasheet's plots from the last
whole run with scripts/plot_return_map.py and scripts/plot_datasheet.py, which need matplotlib.

## Use

Two commands set up a fresh machine and run everything. The main job simulates the whole circuit at
the typical corner and prints its figures and the three bit streams:

    make loop

The tests, which CI runs, are the measurement scripts' unit tests followed by the whole sign-off:

    make check

`make loop` prints its figures and the three streams in every case, and then exits non-zero, with
a message, when one of the loop's rows missed at tt 27 C. `make sim BENCH=slope CORNER=ss` runs one
bench at one corner while designing, and `make crossings` runs loop, slope, settling and supply_step
at the crossings of the ranges (below), outside CI. `make noise` runs the noise estimate and
`make stream-attempts` the model's streams for the attempts on the stream rows, both outside CI. The benches are plain
ngspice decks in benches/, their shared fixtures are in benches/lib/, and benches/settling.sp is
generated by benches/settling_gen.py.

## Crossings

The crossings of the specification's ranges are run outside CI by `make crossings`: fast and hot at
the low supply (ff, 1.62 V, 85 C) and slow and cold at the high supply (ss, 1.98 V, -40 C). Both
were run on commit 0a847c7 (extracted core, the two signoff sim commands of the target run side by
side by hand, no mismatch). Both exited non-zero, each for the row marked missed.

| Row | Limit | ff, 1.62 V, 85 C | ss, 1.98 V, -40 C |
|---|---|---|---|
| map error | ≤ 5% | 2.10% | 1.66% |
| wrong decisions | 0 | 0 | 0 |
| streams distinct | ≥ 20 | 47 | 48 |
| peak X over A | ≤ 1.12 | 1.01 | 0.99 |
| power | ≤ 2.7 mW | 1.13 mW | 1.40 mW |
| B error | ≤ 3% | 1.57% | 1.01% |
| settling | ≤ 45 ns | 17.9 ns | 24.3 ns |
| supply step | ≤ 1% of A | 3.08% (missed) | 0.68% |
| code timing | 0 | 0 | 0 |
| hold rail (project row) | ≤ 0.5% of A | 0.39% | 0.72% (missed) |

The supply step misses at the hot crossing, as at every 85 C point, through J. The hold rail's own
share misses at the cold crossing at 1.98 V, where the rail sits 20.1 mV below vdd (loop), against
16 mV at the corners. The sign-off judges hold_rail at tt only, and no crossing row is added to it.

## Layout

The core (both memory cells, the copy switch and the slope mirror) is drawn by
layout/kimzo_core.py, a klayout.db script that `make layout` runs with $PYTHON_EXE into
build/gds/kimzo_core.gds. `make layout-plot` redraws doc/kimzo_core_layout.png with
scripts/plot_layout.py. signoff/kimzo_core.toml runs DRC (the kit's KLayout deck and Magic), LVS,
capacitance extraction and the slope bench on the extracted core, and signoff/kimzo.toml simulates
the extracted core in every bench.

![Core layout](doc/kimzo_core_layout.png)

## Sign-off

The project needs `signoff`, the team's sign-off command, ngspice 45 with the SKY130 PDK under
$PDK_ROOT, Magic and Netgen, and KLayout with its Python module in $PYTHON_EXE for the layout script. `signoff run signoff/kimzo.toml` holds every bench to the specification's limits, which
signoff/kimzo.limits.toml copies exactly. Only a run whose last line is SIGNOFF PASS is signed off.
Until then the run ends in SIGNOFF OPEN, and signoff/pending lists every row that is not met or not
built, with its reason and best figure.

signoff/kimzo_core.toml judges the drawn core alone: DRC in the kit's KLayout deck and in Magic,
LVS, capacitance extraction, its planted layout fault (caught by LVS) and its B error at tt
(slope, extracted).

`.ci/run` prints the processor time of the whole check (user and system time of every process
that `make check` waited for, from getrusage) beside the wall time of each check in report.json,
which gives wall time only. The whole `.ci/run` of commit 0a847c7 (clean clone, empty HOME, this
8-core machine) took 618.6 CPU-minutes in 94.0 minutes of wall time (90.4 minutes for kimzo.toml's
checks and 3.1 for kimzo_core.toml's in report.json). The run folders give the share of each bench
(wall time of each folder with up to eight runs side by side, so slower than alone):

| Bench | Runs | Minutes (run-folder times) |
|---|---|---|
| loop | 11 | 392.3 |
| loop20 | 1 | 13.6 |
| slope | 16 | 54.6 |
| settling | 2 | 4.4 |
| supply_step | 6 | 41.9 |
| comparator | 90 | 57.8 |
| model | 9 | 20.7 |
| clkgen | 6 | 3.1 |
| norm | 6 | 0.8 |
| test_flow | 1 | 4.6 |
| test_logic | 1 | 0.2 |
| planted faults | 4 | 23.5 |
| sum | 153 | 617.5 |

The whole `.ci/run` of commit 10cd729, which changes only documents since 0a847c7, was run again
in the same way. It exited 0 with the same verdicts, and its values.csv gives the datasheet's
table of figures unchanged. It took 682.3 CPU-minutes in 101.7 minutes of wall time (98.5 and
2.6 minutes in report.json), over the 90 minutes that a whole run may take, and its loop runs took
31.8 to 39.5 minutes each (from each run folder's deck to its log). The table above is that of
0a847c7's run.

The budget of 200 CPU-minutes is missed by about three times (F9 and G4 of the review, not met, and
listed as ci_cpu in signoff/pending), and the run is far from the 30 minutes that CI aims at. The
loop's eleven runs take about two thirds of it: 31 to 37 minutes each at 27 C and 85 C and 38 to
40 minutes at -40 C with eight side by side. trtol=1, which stopped the kit flip-flop flips, takes
about 1.8 times the loop's time points, and the design notes (CPU time of the whole run) cost the
other transient options on short copies of the loop. None saves more than 1.76 times. A 2-core
machine would need about five hours for this run, far beyond CI's 120 minutes, and none was tried.

Six of the eleven loop runs passed the loop's former 35-minute time-out, so the time-outs, which guard
against a hung run and judge no figure, are now 70 minutes for the loop, 40 for loop20 and 30 for
the model bench. The runs do not finish within half of that time-out, as G10 of the review asks.
The supply_step bench makes five runs a point to print each path's share, and the planted fault
hold_line_driver_on_vdd reruns two of its points.

## Model and production test logic

model/kimzo_map.sv is the real-number model of the map: X(n+1) = B(D)·X(n) − A·s(n) + δ(D) for each
channel, with B for each sign of X, A for each sign of s, the zero-input output δ and the supply
sensitivity, and the slope code registered as in kimzo_norm. The model bench (kimzomeas/model.py, a
command bench) runs one channel's blocks at the corner on the extracted core, takes the model's
parameters from those runs, compares the model's one step with a 100-cycle transistor orbit and
prints the statistics of three 20,000-bit streams run in Icarus. Its phases come from ideal
sources at the clock generator's edge times, as in the comparator bench.

rtl/kimzo_test.sv is the production test logic: over 20,000 bits of each stream it counts the
ones, the transitions and the longest run, and the bits where two streams differ, and raises pass
only if all lie inside windows generated from the model's streams (rtl/kimzo_test_windows.svh, by
scripts/test_windows.py). The test_logic bench runs its self-checking bench in Verilator over the
stream cases of tests/cases/streams (written by tests/cases/make_streams.py from the model) and its
reset test in Icarus. The test_flow bench takes it through the stock OpenROAD flow (sky130hd,
10 MHz) with flow/kimzo_test and times the routed block at the slow and fast Liberty corners with
a 5% derate.

| Port | Direction | Description |
|---|---|---|
| clk | input | The IP's 10 MHz clock; test_en and the streams are sampled on its rising edge |
| rst_n | input | Asynchronous reset, active low; done and pass are 0 while it is low |
| test_en | input | High: count; a rise after a rising edge with test_en low starts a new count |
| dout1, dout2, dout3 | input | The IP's bit streams |
| done | output | Asserted on the rising edge after bit 20,000, held until test_en is sampled low |
| pass | output | The verdict, valid while done is high and 0 otherwise |

Four planted faults are [[fault]] entries and are caught in CI: norm_register_rising_edge
(code_hold), steer_sink_width (ones_fraction, through the model's parameters), test_run_counter
(logic_bench) and, in signoff/kimzo_core.toml, shield_plate_short (LVS).

## Documents

doc/datasheet.rst is the reference manual. doc/design_review.rst holds the review findings and
their covers. doc/design_notes.rst holds the design failures met so far, with their causes and
fixes, and the recorded attempts on every row that is still missed.
