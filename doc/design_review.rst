Design review
=============

The plan was reviewed before any circuit was drawn, and again by a second reading of the plan and the
specification. Each finding below is kept with its severity, the fix taken and the test or run that
covers it. A cover that names a part not built yet is open until that part lands, and is listed in
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cell 2's held current had no path in ph1, so overlap moved the held gate and the mirror
       output was wrong by about 23% of A on one sign.
     - high
     - Cell 2's drain (xo) delivers +X(n) in ph1, and the slope mirror adds only (B − 1)·X(n) at
       bo. Every route of xo and bo in kimzo_steer has a partner, so neither node floats.
     - slope (B for positive and negative inputs), loop map_error_pct at every corner.
   * - R2
     - A mirror that scaled B·(J + X) turned 1% of ratio error into 7.2% of A of map offset.
     - high
     - The mirror carries only (B − 1)·J, cancelled by p units matched to cell 2's own J units.
     - slope zero_pct for each code, b_ratio_mismatch, x_bound_mismatch.
   * - R3
     - A map error computed from the analog sign charged 2A for each decision near zero.
     - high
     - map_error_pct takes s(n) from the latched bit and B from the decoded code. wrong_decisions
       counts only decisions where abs(X) exceeds 5% of A.
     - Tests of kimzomeas.loop on a synthetic orbit with a planted 1% comparator offset (error near
       zero) and a slope 10% high (fails); the decisions row.
   * - R4
     - A map offset of 5% of A used up the function rows and the ones window.
     - high
     - Map offset budget of 2% of A at every corner and 2% at 1 sigma of mismatch.
     - loop at the six corner and temperature points; ones_fraction on the model (model bench at
       tt, ss and ff, comparator offsets of -5% and +5% of A).
   * - R5
     - A part with D forced to 0 could pass the production test on its transition fraction.
     - high
     - The test logic also requires a longest run of at least 3 in each stream, with windows from
       the model.
     - logic_bench (test_logic): the cases with the code forced to 0, at every corner and map
       offset, must drop the pass flag.
   * - R6
     - The ones fraction fails in the ideal equations with the code applied in the same cycle.
     - medium
     - The code is now registered (see C1), which brings the ideal ones fraction to 0.447 to 0.507.
       The row stays binding, and the +A source is 5% stronger than the -A sink, which moves the
       model's ones fraction to 0.466 to 0.525.
     - ones_fraction (model bench at tt, ss and ff with comparator offsets of -5% and +5% of A).
   * - R7
     - The core benches could not read the held current once the core is drawn.
     - medium
     - Every core bench holds kimzo_steer and kimzo_comp as the next stage and reads currents from
       kimzo_steer's route devices, which stay schematic.
     - slope, settling and supply_step on the extracted core.
   * - R8
     - The supply-step budget left out the clock lines.
     - medium
     - supply_step drives the phases through kimzo_clkgen on the stepped supply, at code 3.
     - supply_step at the six corner and temperature points.
   * - R9
     - The comparator bench under-loaded the sense node.
     - medium
     - The comparator bench holds cell 2, kimzo_steer with its route switches, a copy switch and
       the comparator with its next stage. Its sense node and xo carry about 160 fF at tt.
     - comparator_offset with 30 samples at tt, ss and ff.
   * - R10
     - Offset and matching rows were judged at typical only.
     - medium
     - comparator_offset runs at three corners; b_ratio_mismatch and x_bound_mismatch added.
     - Those rows. The crossing runs outside CI (slow and cold, fast and hot at 1.62 V) have not
       been made yet.
   * - R11
     - The CI budget counted the longest run instead of the sum.
     - medium
     - Budget is the sum of every run; short benches carry the faults.
     - Per-bench CPU time of the whole signoff run, recorded in the README. The sum is over the
       budget: 443.4 CPU-minutes for the whole run of f082c99 (F9).
   * - R12
     - A downward supply step at 1.62 V leaves the supply range.
     - low
     - Each step goes away from the corner's supply and back: up at 1.62 V, down at 1.98 V and
       both ways at 1.8 V.
     - supply_step.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the code applied to the same X that produced the bits, the slope depends on the sign
       and the ideal ones fraction reaches 0.57 against 0.55.
     - high
     - kimzo_norm registers D1 and D0 in two kit flip-flops (dfrtp) on the falling clock edge
       (F6), reset to 0, ahead of the force muxes, so the code of each ph1 is the normalizer of the
       previous cycle's bits. The model and the test windows use the same delay.
     - Project rows code_timing (loop.code_errors, every cycle's code against the previous cycle's
       bits) and code_hold (norm bench, code changes inside ph1) at six points; ones_fraction on
       the model (model bench).
   * - C2
     - The settling bench timed xo + bo after cell 2 already held, so a cell with tau of 10 ns
       passed.
     - medium
     - settling compares the first held current after a full-scale step with the current held
       after four more periods, sweeps each cell's tracking time (cell 1 by the step's place in
       ph1, cell 2 by the width of ph2), and reports the shortest tracking time within 0.5% of A
       for the slower cell.
     - settling at ss for both temperatures; settle1_ns and settle2_ns printed.
   * - C3
     - The supply-step bench read only cell 2's hold, while cell 1's gate moves about 1.8 times as
       far.
     - medium
     - Steps land in ph1 and early and late in ph2, and each is judged on the next ph1's xo + bo
       against the ph1 before the step.
     - supply_step at the six corner and temperature points.

Review of the first cut
-----------------------

The first transistor cut was read again as netlists and benches, with a whole sign-off run, operating
points of the bias and the memory cell at each corner, and the main job run as a new user would.
Each finding below names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The mirror's p units, the +A source and the positive seeds reached nodes near 0.6 V through
       nfet switches with about 0.15 V of drive at ss 1.62 V -40 C, so B read 0.85 to 0.96 there.
     - high
     - Each mirror unit's n and p halves meet at one node and only the difference is steered. The
       +A source and the positive seeds are steered by lvt pfets. Every memory, copy and route
       switch near 0.6 V has an lvt nfet half, and the nfet halves of the routes to xin and the
       dump are 4 um wide, since at ss -40 C those nodes sit near 0.75 V (design notes, starved
       routes at the slow corner).
     - slope (b_ratio at six points, b_ratio_mismatch), loop (function_corners).
   * - F2
     - A 100 mV supply step moved pbias, pcas and ncas for tens of ns, and J with them.
     - high
     - pbias is decoupled with about 16 pF of lvt pfet gates to vdd, pcas to vdd and ncas and nbias
       to vss with 1.6 pF each, and pbias stays within 0.14 mV of vdd. The row is still missed,
       because the held gates couple to vdd through the switches' pfet junctions and the nfet
       dummy, which is on with its gate at vdd in hold (design notes).
     - supply_step at six points, which prints the bias-line excursions of each step.
   * - F3
     - Charge from the end of ph2 reached the sense node as signal.
     - high
     - The sense reset stays on for two gate delays into ph1s, so xo and the sense node start the
       window together from vref (2.04% of A with the old release, 0.52% with the hold, tt 27 C).
     - comparator (mean offset at tt, ss and ff).
   * - F4
     - The preamp had no set current, and the bench ramped one way within 10% of A.
     - high
     - A servo sets the preamp current (7.6 to 7.8 uA a side at every corner) and poly loads set its
       level. A latch with a state-independent register follows. The bench ramps up and down,
       adds large and small inputs of both signs, prints offset, hysteresis and order errors, and
       fails the run on a threshold outside a ramp or any decision out of order. The stand-in for
       cell 1 on xin is stiff, so the held reading no longer follows the decision, and every run
       gives a figure.
     - comparator (30 samples at tt, ss and ff, two-way ramp and large-small pattern, order errors
       fail the run), loop (decisions at six points).
   * - F5
     - The kit flip-flops mis-resolved at the 0.5 ns step.
     - medium
     - Gear integration and a KLU pivot tolerance of 0.5 for every bench, set once in the [spice]
       options. The step-halving runs of norm, slope and a 52-cycle loop at tt -40 C are recorded
       in the design notes. The remaining code errors were a kit flip-flop's slave latch solved
       into its other state while its inputs stood still. A truncation tolerance of trtol=1, also
       set once for every bench, removed them at every loop point (one such flip in the run
       synchronizer had cost a cycle of steering at ff 85 C). The 0.5 ns step stays for CPU time,
       and it reads the zero-input output 0.6% to 0.9% of A low against 0.25 ns, which is more
       than F5's 0.2% of A.
     - Design notes (time step and the kit flip-flops; the flip-flop flips were KLU's pivoting; a
       flip of the run synchronizer), norm at six points, loop code_timing at six points.
   * - F6
     - The slope code moved about 1 ns after the rising edge while cell 2 held.
     - medium
     - The code registers take the falling clock edge. The select lines stay outside the matched
       array in the drawn core.
     - norm (norm_code, and code_hold, which counts code changes inside ph1, at six points), loop
       (code_timing), the drawn core, and the planted fault norm_register_rising_edge, which
       code_hold catches.
   * - F7
     - The settling bench read xo + bo through the mirror and extrapolated beyond the ph2 width.
     - medium
     - The bench times one cell at a time, reads xo and bo apart, tries each length in both step
       directions and fails the run when the longest window misses. The history floor of about
       0.5% of A was the ncas line, which now has a quarter of its impedance (design notes, the
       settling floor was the ncas line).
     - settling at ss for both temperatures.
   * - F8
     - B was 0.05 to 0.12 low at ff 85 C.
     - medium
     - The dump is a diode-connected copy of a memory cell, so a held cell's drain stays at the
       cells' level and its cascodes stay saturated, and the decoupled bias lines no longer move
       with the switching. Three attempts are recorded in the design notes.
     - slope at tt, ss and ff at 85 C.
   * - F9
     - A whole run took 222 to 281 CPU-minutes.
     - medium
     - The comparator bench holds only cell 2, its routes and the comparator, with its phases from
       ideal sources at the clkgen's edge times, about 15 CPU-seconds a run instead of 44. The slope
       bench holds each level three periods instead of four, the loop leaves reset 200 ns earlier,
       the stretch loop at 20 MHz runs 50 cycles, and the model bench runs on ideal phases.
       `.ci/run` measures the processor time of the whole check (user and system time of every
       process it waited for). Not met: trtol=1, which stopped the kit flip-flop flips (F5), raised
       the loop's time points about 1.8 times, and the whole run of f082c99 took 443.4 CPU-minutes
       on 8 cores, about two thirds of it in the eleven loop runs. A 2-core machine would not finish
       within 120 minutes.
     - The CPU line that `.ci/run` prints, recorded in the README; ci_cpu in signoff/pending.
   * - F10
     - make loop stopped before it printed the streams when a row missed.
     - medium
     - make loop prints the figures and the three streams, then exits non-zero and says that a row
       missed.
     - make loop on a fresh clone with an empty HOME.

Review of the corners run and the hold rail
-------------------------------------------

The whole run of the corners work and the plan for a quiet hold rail were read again as netlists,
benches and the CI script. G1, G3, G5, T1, T3 and T5 ask for the two-iteration channel, which was
built on a branch that did not land and is not in this repository. They are below with their state
on this single-iteration channel, beside the other findings.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Every model stream makes transitions in about 0.74 of its bits, since one decision per
       iteration carries at most 0.57 bit.
     - high
     - Not mended on this channel. Two iterations per clock did not land.
     - transition_fraction and spectrum_flat (model bench, tt, ss and ff); transition_fraction in
       signoff/pending.
   * - G3
     - The steering delivers the previous decision for about 1.5 ns at the start of a track window,
       and xo spikes as the route opens.
     - medium
     - Not mended. The settling bench steps the cells from a bench source with the channel in
       reset, so its 37.9 ns at ss -40 C does not include this start; the loop's map error does.
     - loop (map error at six points); no bench prints the first nanoseconds of a track window.
   * - G5
     - The base and D0 units sit one slot either side of the mirror's centroid, so a linear
       gradient moves codes 0 and 2.
     - medium
     - Not mended. The drawn mirror is unchanged.
     - None: no bench applies a process gradient; b_ratio and b_ratio_mismatch cover random
       mismatch only.
   * - T1
     - A code bank clocked on a clock edge races the end of a track window.
     - medium
     - Applies to the two code banks of the two-iteration channel. This channel registers D1 and
       D0 on the falling clock edge, while cell 2 tracks in ph2.
     - code_hold (norm, six points) with the planted fault norm_register_rising_edge;
       code_timing (loop, six points).
   * - T3
     - Each cell must settle in 30 ns at ss -40 C within a 37 ns track window.
     - medium
     - Applies to the two-iteration channel. This channel's row (45 ns) is met at 37.9 ns.
     - settling at ss, -40 C and 85 C.
   * - T5
     - A channel that decides twice a period costs more CI time, with no way down named.
     - medium
     - Not met. The costing of G4 was made on this channel's loop.
     - ci_cpu in signoff/pending; the design notes' cost table.
   * - G2
     - 5.4% to 9.0% of A of supply step on the extracted core. The held gate moved about 0.36 mV
       per 100 mV through the nfet dummy, whose gate is at vdd in hold, and through the switch
       pfets' n-well junctions, while the recorded attempts had decoupled or compensated pbias.
     - high
     - The switch pfets sit in n-wells on the quiet hold rail vddh, and all four phase drivers run
       from it (only the hold-high lines on the rail broke the switches' charge balance for a
       step just before a cell samples). The bench prints each path's share. Not met: 0.63% to
       2.98% of A, the largest share now J's drain junctions while cell 2 samples. A third
       attempt, J's n-well on vddh, trades the junction charge for body effect (design notes,
       the quiet hold rail).
     - supply_step at six points with its shares; hold_rail (rail_pct at tt, -40 C and 85 C) with
       the planted fault hold_line_driver_on_vdd; supply_step in signoff/pending.
   * - G6
     - `.ci/run` checked ngspice, Magic, KLayout and the flow's tools but not FLOW_HOME or PDK_ROOT,
       so a bare environment failed deep inside a test.
     - low
     - `.ci/run` checks both variables, the folders they name and the kit and flow folders that
       the benches and the flow test read, and says which is missing.
     - `.ci/run` with each variable unset and with a wrong folder (run by hand, exit 1 with the
       message).
   * - G7
     - The C1 row said the code is registered on the rising edge, which F6 had moved.
     - low
     - C1 now describes the two falling-edge dfrtp registers that are built.
     - norm (code_hold) and loop (code_timing) at six points.
   * - T2
     - An RC rail that carries every switch line sags by hundreds of millivolts, and the switches
       lose their drive at ss.
     - high
     - Only the four phase drivers (about 0.47 pC a period for three channels) and the switch
       n-wells are on vddh, through 6 kohm into 267 pF. The sense, track and reset lines stay on
       vdd.
     - loop vddh_drop_mv (mean drop over the second half of the run), settling at ss.
   * - T4
     - The supply-step budget of 0.44% direct coupling plus 0.63% from the rail exceeded 0.5%.
     - medium
     - The drawn core has no extracted coupling from vdd to g1 or g2 (0.84 and 0.63 fF before),
       0.7 fF to vddh, and the rail moves less than 4% of a step in a 50 ns hold at 85 C. The
       rail's share is 0.11% to 0.55% of A. The budget left no room for J, which is now the
       largest share.
     - hold_rail and supply_step's shares at six points.
   * - G4
     - The whole CI costs 457 CPU-minutes.
     - medium
     - Not met. The supply_step bench now runs five times a point, so the cost grew. The
       transient options were costed on short copies of the loop (design notes, CPU time of the
       whole run), at tt 27 C and ff 85 C rather than at ss as the fix asks: none saves more
       than 1.76 times, and the one that does brought back a code error at ff 85 C.
     - ci_cpu in signoff/pending; README, Sign-off.
   * - G8
     - `make loop` runs for half an hour and prints nothing until it ends.
     - medium
     - `make loop` now says what it simulates and about how long the run takes before it
       starts. Its cost is not lower.
     - `make -n loop` shows the two lines; `make loop` itself was not rerun after the change.
   * - G9
     - The README's figures did not describe the netlist on main.
     - low
     - The README's table and the datasheet's table and plots come from one whole run, of
       commit 0a847c7, which simulated the netlist on main.
     - README, Results; the datasheet's figures.
   * - G10
     - The loop runs finished within about a tenth of signoff's time-out.
     - high
     - Not met. In the whole run of 0a847c7 the loop runs took 31 to 40 minutes each beside seven
       others, and six passed the former 35-minute time-out. The time-out, a guard against a hung
       run, is now 70 minutes, and the runs take more than half of it.
     - README, Sign-off; ci_cpu in signoff/pending.
