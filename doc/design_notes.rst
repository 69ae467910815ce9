Design notes
============

Each note records a design failure met while building Kimzo: what failed, its cause and the fix.
Figures name the bench, corner and netlist that gave them.

Plain pfets leave no room for a cascode
---------------------------------------
The first p units used sky130_fd_pr__pfet_01v8 (w=8, l=4). At 10 uA such a device needs a
source-gate voltage near 1.3 V at 27 C, so at 1.62 V and -40 C the cascode gate pcas would have to
sit below ground. The p units, their cascodes and the bias diodes now use pfet_01v8_lvt (w=8, l=2),
which carries 10 uA at about 0.8 V. In kimzo_bias's operating point at 1.62 V the p unit keeps
0.37 V across its source device.

A bias loop that could not start
--------------------------------
With pbias made by a cascoded n unit and ncas fed from pbias, every line waited on another and the
all-off state was stable. The reference diode is now a plain n unit, a start-up pbias comes from an
uncascoded mirror, and only the final pbias leg uses the cascode lines. The n units mirror iref at
a lower drain voltage than the diode, which scales every unit alike and leaves the p to n match
(the steering symmetry) untouched.

Device probes lose the sign of a reversed current
-------------------------------------------------
The benches read X, (B - 1)X and the steering current from the drain currents of kimzo_steer's
route devices. ngspice's BSIM4 device probe @m...[id] gives the magnitude when the channel
conducts from source to drain, so the first slope runs showed the same sign for +5 uA and -5 uA.
Each route current now takes its sign from the voltage across the route (benches/lib).

The bench input spoiled the copy into cell 2
--------------------------------------------
The first core bench fed its test current into xin at all times. In ph2 that current also flowed
into the node that cell 1 and cell 2 share, so cell 2 held J instead of J - X and the output read
zero. The core benches now route the bench input to xin only in the reset track window (rsk), as
the loop routes xo, bo and the steering, and park it elsewhere.

A delay-cell chain made every bench five times slower
-----------------------------------------------------
The first kimzo_clkgen set the non-overlap gaps and the sense window with 29 kit delay cells
(about 470 transistors). The slope bench at tt took 263 s. Each delay now charges a MIM capacitor
from a 10 uA bias leg until a kit inverter trips, and the same bench takes 74 s. The sense window
(ph1s) of this delay spans about 4.7 ns at ff and 8.7 ns at ss (clkgen_unit), against 5 to 8 ns
in the plan, because the capacitor and the trip point move with the corner. The gaps stay above
2 ns at every corner (2.2 ns at ff).

A 0 V source from the supply stalled the time step
--------------------------------------------------
The supply_step bench first tied the slope code to the stepped supply through 0 V sources. With
KLU the transient then needed about 30 Newton iterations a point and did not finish in 10 minutes.
Tying the code through 1 ohm resistors, and putting the same 200 pF decoupling on the stepped
supply as on the other benches, removed the stall.

xo floated through the non-overlap gap
--------------------------------------
In the first whole loop at tt, xo fell by 0.2 V between the end of ph2 and the start of the sense
window, because cell 2 already held and no route was closed. That charge reached the sense node as
soon as the window opened and was worth about 2 uA. The sense window now opens when ph2 ends
(kimzo_clkgen), so cell 2's held current flows into the comparator through the gap.

The regenerative latch decided large inputs the wrong way
---------------------------------------------------------
With the first comparator (a preamp into a StrongARM latch), the loop at tt latched 1 for
X = -4 uA. The preamp outputs sat 0.4 V apart in the right order at the strobe, and the latch still
resolved the other way once its kickback had moved both outputs by 0.25 to 0.4 V. The comparator
bench had ramped only within 10% of A, where the latch worked. The latch and its hold gates were
replaced by a mirror-loaded second stage, two kit inverters and a kit flip-flop clocked by the
strobe, which keep the sign for any input the clamps pass. The comparator bench at tt then gave
an offset of 3.6% of A with 2 of 80 periods out of order, and the loop at tt gave 1 wrong decision
(X = 0.57 uA) in 300.

Held current after a supply step
--------------------------------
supply_step at tt reads 8.6% of A against the 1% row. The worst steps land 8 ns before the end of
ph2, while cell 2 still samples, and both directions give about the same shift, so the error is
the disturbance of the sampling cell that has not settled out by the end of ph2. Steps in ph1 and
early in ph2 give 1.2% to 2.7% of A. Decoupling pbias and pcas to vdd and nbias and ncas to vss
with 200 fF MIM capacitors was tried (supply_step, tt, schematic) and gave 8.9% of A, so it was
taken out. The cure is a faster cell 2 (its settle2_ns is 28 ns at tt against 8.5 ns for cell 1,
because its gate carries the mirror's four units as well) and a J source with less drain
capacitance to the n-well, which has not been tried yet.

The quiet hold rail
-------------------
In hold the nfet dummy's gate and the pfet switch's gate sit on the line that is high, and the
switch pfets' junctions on g sit in an n-well, all at vdd, so a 100 mV step moved a held gate by
about 0.36 mV (5.4% to 9.0% of A at the six points, extracted core, commit 3d79999). kimzo_bias now
makes vddh through an RC filter (xhigh poly resistor into nfet gate capacitance, with a pfet diode
that lifts vddh to within a threshold of vdd at power-up), the switch pfets of both cells and the
copy switch sit in n-wells of their own on vddh, and the phase drivers of kimzo_clkgen run from it.

The supply_step bench now repeats its run four times, each with one path held at its level before
the steps while the rest of the channel sees them: the phase lines (their drivers' rail), the
switch n-wells, the core's bias lines (pbias and pcas following vdd exactly, ncas held), and the
core's vdd (J and the mirror's p units, with their bias lines held). The difference from the run
with nothing held is that path's share, and the shares that the bias lines and J leave are printed
as rail_pct. The bench also carries the phase-line load of the other two channels, so the rail
sees the IP's line charge.

The first build follows the path that the earlier bench had found (the dummy and the n-wells);
the second is aimed at the largest share that the new print showed:

1. Only the drivers of ph1b and ph2b (the lines high in hold) on vddh, 22 kohm and 75 pF. At tt
   27 C (schematic) the largest shift fell to 1.17% of A, with 0.01% to 0.05% through the lines and
   the n-wells. The largest share was the rest, -1.9% of A, for a step 5 ns into ph2. Hand runs that
   held the clock generator's own supply gave -1.5% of it: the step changed the high level of ph2,
   and with it the charge that cell 2's nfet switch returns when cell 2 samples, while its dummy,
   on the lagging rail, did not follow. Splitting the lines between vdd and a rail that lags by
   1.6 us breaks the charge balance of every sample taken within about a microsecond of a step.
2. All four phase drivers on vddh, so that each switch and its dummies exchange charge at one
   level. The lines then draw about 0.47 pC a period (clkgen bench loads), so the filter became
   6 kohm and 267 pF (17 nfet gates of 100/20 um, about 34,000 um2), for 1.37 us at 85 C and a drop
   of about 28 mV. At tt 27 C the rest fell from -1.9% to 0.04% of A and the largest shift to 1.07%.
   At the six points on the extracted core supply_step reads 0.63% to 2.98% of A (2.65% to 2.98%
   at 85 C), and rail_pct 0.11% to 0.55%. The largest share at every point is now J, 1.06% to
   2.51% of A, for a step about 8 ns before the end of ph2, when cell 2 samples within nanoseconds
   of the step; steps in ph1 and early in ph2 read 0.04% to 0.60%.

The J share is the core's own vdd: the p+ drains of the J cascodes (five 6.4 um units on each
cell's drain) sit in the vdd n-well, so a step puts its junction charge on xin and xo while cell 2
tracks, and cell 2's held gate has not settled it out 8 ns later, least of all at 85 C. Moving the
J stacks' n-well onto vddh trades that for a body effect on their thresholds while the rail lags,
and the third attempt measured how much:

3. J's n-well on vddh, tried as an edit of the extracted core's netlist in the supply_step deck
   that signoff wrote at tt 85 C (hand runs, the body terminal of each J pfet moved from vdd to
   vddh, no redraw). Against 2.67% of A for the netlist as drawn, the J cascodes alone on vddh
   read 2.08%. Cell 1's J share fell from -2.28% to 1.24%, but cell 2's grew from -0.28% to
   -1.52%, since the cascodes' sources follow vdd while their n-well does not. With the J sources
   on vddh as well, the held current follows vdd - vddh through the body effect and the bench
   reads 89.9%. Not kept.

After these three attempts supply_step stays unmet in signoff/pending with the drawn core's
0.63% to 2.98% of A. The levers left, a J with less drain junction on the cells' drains and a
faster cell 2 (by a first-order estimate, about 1.8 times its bias current for the 8 ns between
the late step and the sample at 85 C), both change the drawn core and every bench that settles through it.

The loop at tt 27 C with the rail (extracted core, the deck that signoff wrote, run by hand because
it passed its 35-minute time-out beside eight other simulations) gives a map error of 1.95% of A,
no wrong decision or code error, 1.25 mW, and vddh 16.2 mV below vdd over the second half of the
run. slope at the six points gives B errors of 0.97% to 1.65% and settling at ss 37.9 ns (-40 C)
and 27.1 ns (85 C), against 0.90% to 1.65% and 36.6 ns and 27.4 ns before. The output at zero
input at tt 27 C is 0.77% of A against 0.82% on the netlist before (slope, one hand run of each),
so the dummies still cancel, and the switches lose little drive with the phase lines on vddh. The
zero-input output at the other points was not compared.

Two slips of the new bench cost a run each. The four held runs wrote one file with no name,
because ngspice reads $path.dat as a variable called path.dat; the file names now use {$path}.
The source that makes pbias follow vdd read 260% of A, because a brace expression inside a B
source is pasted in without parentheses, so v(vdd) - {vdd0 - pbias0} became v(vdd) - vdd0 - pbias0;
it is now written v(vdd) - {vdd0} + {pbias0}. A 30 um long nfet gate had no model bin in the kit,
so the rail's gates are 20 um long.

At power-up the diode brings vddh to within about 0.45 V of vdd, and the filter closes the rest to
30 mV in about 2.6 time constants, 4.0 us at 27 C and 4.9 us at -40 C. These are computed from the
resistor and gate capacitance; the project has no start-up bench. rst_n must therefore stay low
for at least 5 us after vdd and iref have reached their final levels, against 3 us for the bias
lines alone. The time counts from the final levels, since a supply ramp eats into a time counted
from its start.

Kit flip-flops mis-resolve at a 0.5 ns time step
------------------------------------------------
norm at tt and -40 C reports 2 wrong periods, and the loop at the same point 3 cycles whose code
does not follow the previous bits. In both, the D0 register (sky130_fd_sc_hd__dfrtp_1) keeps a 1
while its input has been 0 for 90 ns before the clock edge. The same norm deck passes with a
0.2 ns or 0.05 ns maximum step, and with .option trtol=1 at 0.5 ns (5.2 s against 6.8 s for the
0.2 ns step). The comparator's decision register is the same cell, and the wrong decisions of the
cold tt and ff loops (8 and 23) are suspected to share the cause. The benches still run at a
0.5 ns step with the default trtol in the recorded whole run; the change to trtol=1 has not been
run at every corner yet, so the rows stay in signoff/pending.

The slope mirror fails at the slow corner
-----------------------------------------
slope at ss reads B between 0.83 and 0.95 for every code and an output of 35% to 65% of A at zero
input, at both temperatures, while tt and ff at -40 C stay within 1.2%. A transient at ss and
-40 C showed the cause: the mirror's p units reach bo through nfet switches whose source sits near
0.62 V, so at 1.62 V and -40 C the switch has about 1 V of gate drive against a threshold near
0.85 V. Each p unit's cascode drain rises to 1.55 V, the cascode leaves saturation and the p units
fall short of the n units. Two attempts are recorded:

1. Raising ncas by an eighth-width diode in kimzo_bias (slope, ss -40 C and tt 27 C, schematic):
   ss stayed at 53.8% and tt rose from 2.2% to 10.1%. Taken out.
2. Transmission gates with a pfet_01v8_lvt half (w=1, l=0.35) for the p units' switches in the
   mirror and in the +A steering: slope gave 3.9% at ss -40 C, 5.3% at ss 85 C and 1.8% at tt
   27 C, but a whole run then gave a map error of 35% in the loop at tt 27 C (1.6% at tt 85 C),
   against 3.0% before. The cause was not found in the time available, so the change was taken
   out and the rows stay in signoff/pending.

Settling of cell 2
------------------
settling at tt gives 8.5 ns for cell 1 and 28 ns for cell 2, and at ss -40 C 31.9 ns and 88.8 ns.
Cell 2's gate carries the mirror's four units besides its own five and is charged through the copy
switch, so its time constant is about three times cell 1's. At ss 85 C the cell 2 error did not
fall between the two longest trials, so the bench gives no figure there.

Switches near 0.6 V starve at the slow corner
---------------------------------------------
Every switch that carries a cell current sits near 0.6 V, where a regular nfet_01v8 has about
0.1 V of drive at ss 1.62 V and -40 C, and the pfet half of a transmission gate hardly conducts at
any corner. The mirror's p units and the +A source reached bo and xin through such nfets, so their
cascodes left saturation and B read 0.83 to 0.95 at ss. Three changes were made together:

1. The n and p halves of each slope mirror unit meet at one node, and only their difference
   (X/5, at most 2.4 uA) is steered to bo or to the dump. No p current passes a switch.
2. The +A source and the positive seeds are steered by pfet_01v8_lvt devices at the cascode's
   drain, gated by the complement of the decode.
3. The nfet half of every memory, copy and route switch near 0.6 V is nfet_01v8_lvt (the memory
   and copy switches 2 um wide).

slope with these changes (schematic, 0.5 ns step, gear integration) gives a worst B error of
0.55% at ss -40 C, 0.73% at tt -40 C and 1.08% at ff -40 C, against about 50% at ss before.
The hot points are still out (4.26% at ss 85 C, 3.35% at ff 85 C, 2.67% at tt 85 C); see the note
on the hot loss below.

The trapezoidal rule rang on the route currents
-----------------------------------------------
slope at tt -40 C with the default trapezoidal integration and a 0.5 ns step read xo 0.3 uA apart
from one time point to the next on a constant input (-5.85 uA and -6.14 uA alternately), so the
held current sampled at the end of ph1 depended on which point the sample fell between, and B for
code 1 read 1.30 on one plateau. The same deck with trtol=1 still rang. Gear integration damps it:

.. list-table::
   :header-rows: 1

   * - Integration (slope, tt -40 C, schematic)
     - Worst B error
     - Output at zero input
     - CPU time
   * - trapezoidal, trtol 7 (default)
     - 6.98%
     - 4.65% of A
     - 60 s
   * - trapezoidal, trtol 1
     - 1.66%
     - 0.58% of A
     - 134 s
   * - trapezoidal, xmu 0.4
     - 1.06%
     - 3.29% of A
     - 72 s
   * - gear, trtol 7
     - 0.73%
     - 0.60% of A
     - 94 s
   * - gear, trtol 1
     - 0.66%
     - 0.59% of A
     - 167 s

Gear with the default trtol agrees with gear at trtol 1 within 0.002 in every B and 0.02% of A at
zero input, so every bench now runs with method=gear, set once in the [spice] options of
signoff/kimzo.toml.

Time step and the kit flip-flops
--------------------------------
With gear integration and the 0.5 ns maximum step of every bench, a 52-cycle loop at tt and -40 C
(schematic) still gave three cycles whose code did not follow the previous bits. In each, the
output of the D0 register (a kit dfrtp) fell from 1.8 V to 0.08 V within one 0.23 ns time step,
9.8 ns after the rising clock edge, while its clock had been low for 10 ns and its input high for
60 ns. Nothing else in the norm moved, so the slave latch had been solved into its other state when
the three comparators strobed. The same deck with a 0.25 ns step gave no code error in 52 cycles,
and the norm bench gave no wrong period at either step (tt -40 C). This is a numerical flip of the
latch, not a circuit fault.

Halving the step moves more than the flip-flops. slope at tt -40 C (schematic, gear) gives:

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Worst B error
     - Output at zero input, codes 0 to 3
     - CPU time
   * - 0.5 ns
     - 0.73%
     - 0.40% to 0.60% of A
     - 94 s
   * - 0.25 ns
     - 1.57%
     - 0.99% to 1.49% of A
     - 147 s
   * - 0.125 ns
     - 0.72%
     - 1.00% to 1.49% of A
     - 221 s

The output at zero input converges at 0.25 ns, and the 0.5 ns step reads it 0.6% to 0.9% of A low.
At 0.25 ns the positive plateaus still move by up to 1% of A from one period to the next, which is
why its worst B error is the largest of the three, while at 0.125 ns and 0.5 ns they repeat within
0.02% of A. In the 52-cycle loop the first held currents after reset differ by 0.44% of A between
the 0.5 ns and 0.25 ns steps, and the orbits part after about four cycles, as a chaotic map must.
reltol=1e-4 at 0.5 ns (slope, tt -40 C) did not move the zero-input output toward the small-step
value (0.44% to 0.64% of A) and took 267 s.

The benches keep the 0.5 ns step, because the loop at 0.25 ns takes about 15 minutes a run and the
whole run would then exceed its CPU budget. So the figures that depend on the map offset carry an
uncertainty of about 1% of A from the time step, and the code errors it leaves (three at tt -40 C
and one at ff 85 C in the whole run) stay in signoff/pending as a numerical fault of the 0.5 ns
step.

The hot loss of B
-----------------
At 85 C every B read low: 2.67% at tt, 4.26% at ss and 3.35% at ff (slope, schematic, gear). The
mirror's ratio was right (bo over xo within 0.05% of B - 1), so the loss was in the held xo. Device
probes in a copy of the ss 85 C deck showed two paths:

1. The dump swung 90 mV with the 1.8 X of unused current it takes (xo and bo in reset, the
   unselected mirror units), so a held cell whose drain went to the dump left its cascode's
   saturation: with xo at 554 mV the n cascode of cell 2 had 91 mV across it.
2. The bias lines moved with the signal-dependent switching and took tens of ns to recover, so J
   in ph2 differed from J in ph1 by up to 0.09 uA. Ideal 20 pF decoupling of every line in a copy
   of the deck moved the positive reading from 5.71 uA to 5.92 uA for a 6 uA input.

Attempts, each on slope at the hot points:

1. A plain dump diode of half width (lvt w=4 l=2): negative inputs were right (-5.995 uA for
   -6 uA at ss 85 C) but positive ones fell to 5.61 uA, because the dump then rose to 922 mV and the
   p cascode of cell 2 ran out of room. Taken out.
2. Three memory-size diode units at 30 uA: 5.63 uA and -6.01 uA at ss 85 C, with the dump still
   swinging 220 mV. Taken out. Wider route switches (lvt w=4) and L = 1 cascodes in the memory
   cells were tried on the same deck and moved the positive reading by less than 0.03 uA.
3. The dump made a diode-connected copy of a memory cell (five memory units with their cascode,
   fed by four 10 uA p units), so it sits at the cells' input level with the cells' own
   impedance: the worst B error at 85 C became 1.34% at tt, 4.67% at ss and 0.84% at ff
   (schematic). With the bias lines decoupled as well (next note) and the core extracted it is
   1.58% at tt, 2.71% at ss and 1.63% at ff. This is the present design.

The bias lines under a supply step
----------------------------------
pbias carried about 4.4 pF of p gates and recovered through one 10 uA diode, so a 100 mV step left
it 0.7 to 1.5 mV behind vdd for tens of ns. kimzo_bias now decouples pbias with about 16 pF of
lvt pfet gates to vdd, pcas with 1.6 pF to vdd and ncas and nbias with 1.6 pF each to vss, and the
wiring of pbias and pcas is taken as shielded by vdd. The supply_step bench prints the excursion of
each line for each step: pbias now stays within 0.04 to 0.14 mV of vdd (schematic, every corner).
The row is still missed, because the held gates themselves couple to vdd. In hold the nfet dummy
of each switch is on with its gate at phb, which is vdd, and the switch's pfet half puts p+
junctions in an n-well at vdd on the held gate. In a copy of the tt deck, removing those
junctions lowered the g2 step from 0.36 mV to 0.26 mV per 100 mV, and removing the nfet dummy
lowered it to 0.20 mV. The old pbias lag had pushed J the same way and partly hidden this path.
Adding 60 to 80 fF from pbias to vss on purpose, so that J rises with vdd, gave 0.70% to 0.90% at
tt but 1.96% to 2.64% at ss -40 C, because cell 1 needs more than cell 2 and one line serves both.
It was not kept. supply_step at tt 27 C on the extracted core reads 5.09% of A.

With 16 pF on pbias the lines need about 3 us after iref starts before they are within 3 uV
(ss -40 C, bias alone with the channels' gates), so the bias lines alone need rst_n low for at
least 3 us after vdd and iref have reached their final levels; the hold rail raised this to 5 us
(the quiet hold rail). The benches start from an operating point and do not show this.

Settling has a floor of about 0.5% of A
---------------------------------------
The settling bench now times one cell at a time and reads xo and bo apart. Cell 1 is stepped
inside ph1 and then copied into cell 2 for 80 ns, and cell 2 is given each ph2 width after an 80 ns
ph1, with every length tried in both step directions. No figure is extrapolated beyond the longest
window a trial had, and a cell that misses its limit there fails the run. At ss -40 C (extracted
core) cell 1's xo is 0.54% of A and cell 2's xo 0.69% of A from their settled values after their
longest windows (38 ns and 46 ns), so the bench gives no figure. The first read after a full-scale
step is 0.3% to 0.9% of A from the later reads at every tracking length, so this is a history
effect in the cells rather than a slow time constant: at ss -40 C cell 1's held gate starts
0.29 mV apart between the first and later copies of the same input and drifts about 0.1 mV in
hold as xin swings. The same floor was 1.3% to 1.9% of A with the undecoupled bias lines.

Drawing the core
----------------
layout/kimzo_core.py draws kimzo_core (6,907 um2). Cell 2 and the mirror share a lower block and
cell 1 has the upper one, drawn upside down so that the two p rows face each other. Each block has
an n row in a p+ tap ring, a channel of met2 tracks, and a p row of two n-wells with n+ tap rings:
the cell switches' on vddh at the left end and the units' on vdd. Cell 2's five memory units and the mirror's four n units
share one row in the order C1 M2 C2 M0 C3 M1 C4 M3 C5 between dummies, with alternate slots
mirrored so that drains face drains, and the p units follow the same order. g2 is a poly bar under
a vss met1 plate, and its track has a vss track above it. The select lines run only beside the
mirror's steering switches and on met3 at the right, never over the matched array. Failures met:

1. Gate poly stopped 0.15 um past the diffusion while its contact pad sat 0.25 um out, so no gate
   was connected. The poly now runs to the pad.
2. The p dummies' middle node had no metal, so LVS counted eight extra pfets. Every dummy node now
   has metal and every terminal of a dummy is tied to a rail, so LVS drops them.
3. DRC found overlapping contacts at the ring corners, a 0.05 um met1 gap between the shield plate
   and the ring, and two overlapping vias. The coordinates were mended.
4. The first track order coupled g2 to ph2 (2.0 fF), pcas to j0 over 80 um (5.1 fF) and xo to j0
   (3.4 fF, 4.25% B error, extracted, tt). Bias lines now run at the bottom under a vss track, a
   vss track separates the memory nodes from the j lines, and g runs at the top over a vss track
   (1.15%).
5. The contact stub of a p dummy's gate (ph2) crossed the g2 track. Its two g2 columns are now
   joined in li above the device (0.43%).

slope at tt on the extracted core (gear) gives 1.60% at 27 C, 0.91% at -40 C and 1.58% at 85 C,
against 1.02% at 27 C on the schematic without wire loads. The output at zero input is 0.06% to
0.08% of A at 27 C but 2.3% to 3.4% of A at -40 C, against 0.40% to 0.60% on the schematic.
Extraction finds no coupling from g2 to d0, d0b, d1, d1b, bo or dump. The largest couplings of g2
are to xo (0.74 fF), ph2b (0.56 fF) and ph2 (0.43 fF), and xo couples 1.27 fF to ph2b.

Planted fault of the repairs
----------------------------
The first planted fault put the nfet half of the xo dump route on the track line trk instead of
rsk. slope caught it at every point (B error 83% to 94%), but the fault reruns b_ratio at six points,
about 20 CPU-minutes on the extracted core. The fault now kept moves one code register back to the
rising clock edge, a slip in the F6 repair. The norm bench counts unforced periods whose code
changes between 5 ns before the rising edge and the end of ph1 (project row code_hold), which is 0
at tt 27 C and 7 with the fault, at about 10 CPU-seconds a run.

The drawn core added 2% to 3% of A of offset at -40 C
-----------------------------------------------------
The first drawing read 2.3% to 3.4% of A at zero input at tt -40 C (slope, extracted, gear), against
0.57% to 0.85% on the schematic. The phase pads of the p switches reached their tracks by met1 stubs
0.245 um beside the g and xo or xin straps, so xo coupled 1.27 fF to ph2b and g2 0.74 fF to xo.
Charge that lands on xo while cell 2's switch opens is sampled onto g2. The phase pads of the p
switches now rise on met3, vss straps run under each riser between the g and d straps, vdd straps
cover the switch gates, and the p-side switches moved closer together. Extracted couplings:

.. list-table::
   :header-rows: 1

   * - Pair
     - Before (fF)
     - After (fF)
   * - xo to ph2 and ph2b
     - 1.195 and 1.272
     - 1.284 and 0.525
   * - xin to ph1 and ph1b
     - 0.775 and 0.531
     - 0.741 and 0.184
   * - g2 to ph2 and ph2b
     - 0.433 and 0.556
     - 0.190 and 0.171
   * - g1 to ph1 and ph1b
     - 0.384 and 0.494
     - 0.176 and 0.170
   * - g2 to xo
     - 0.736
     - 0.382
   * - g1 to xin
     - 0.549
     - 0.330

slope at tt (extracted, gear) then reads 0.69% to 1.04% of A at zero input at -40 C with a worst B
error of 1.03%, and 1.62% at 27 C. Removing every signal-to-signal coupling from the extracted
netlist brings the 27 C figure to 0.97%, the schematic's, and the g-to-drain couplings cost about
0.5% of B error per fF. About 0.18 fF of each is at the n-side switch (drain beside the g li lines)
and is not shielded yet. Risers on the n-side pads as well raised xin to ph1b from 0.24 fF to
0.34 fF and the -40 C offset to 2.1% to 3.1%, so they were not kept.

The switch n-wells on the hold rail
-----------------------------------
The switch pfets of each cell (XMSP and XMDP, and XMTP in cell 2's block) now sit in an n-well of
their own at the left end of the p row, with an n+ tap ring on vddh 1.3 um from the units' vdd
n-well. The arrays moved 2.2 um right to make room, and vddh leaves both islands on a met3 trunk at
the left edge. The strap over the p switch gate joins the island's ring and so is now vddh.

With the islands alone, g1 still took 0.21 fF from vdd: Magic puts the fringe of its poly bar on
cell 2's vdd n-well 2.5 um below it, and the p+ ring between does not screen it. Cell 1's block is
now drawn upside down, so its g bar lies at the top edge and no vdd n-well is near either g bar. Its
phase tracks end 3 um right of the xin trunk, which would otherwise cross them (0.07 fF more from
xin to ph1 and to ph1b). Extracted couplings of the held gates (fF, sign-off extraction, no
resistance). Before is the drawing of 46c5e41, with the switch pfets in the vdd n-well, extracted by
the sign-off with a vddh label added on a loose shape, since it does not match the schematic:

.. list-table::
   :header-rows: 1

   * - Pair
     - Before
     - Islands only
     - After
   * - g1 to vdd
     - 0.843
     - 0.210
     - none
   * - g1 to vddh
     - none
     - 0.727
     - 0.707
   * - g1 to ph1b
     - 0.170
     - 0.170
     - 0.170
   * - g1 to pbias and pcas
     - 0.125 and 0.005
     - 0.058 and 0.004
     - none and 0.003
   * - g1 to vss
     - 17.83
     - 18.33
     - 18.53
   * - g2 to vdd
     - 0.628
     - none
     - none
   * - g2 to vddh
     - none
     - 0.629
     - 0.629
   * - g2 to ph2b
     - 0.171
     - 0.171
     - 0.171
   * - g2 to pcas
     - 0.003
     - 0.003
     - 0.003
   * - g2 to vss
     - 28.55
     - 28.98
     - 28.98

Neither g couples to ph2b or ph1b of the other cell. The signal couplings hardly moved: xin to ph1
and ph1b 0.670 and 0.183 fF (0.741 and 0.184 before), xo to ph2 and ph2b 1.284 and 0.525 fF as
before, g1 to xin 0.325 fF and g2 to xo 0.382 fF. The slope bench was not rerun on this drawing.

The comparator
--------------
The preamp had no tail, so its output level was I R with I set by an lvt replica on regular-Vt
inputs, and it moved from 1.72 V (ff -40 C) to 0.89 V (ss 85 C). The comparator now has an lvt
replica of one memory unit at 8 uA with 450 fF on vref, a regular-Vt input pair (16/1.6) whose
shared source is driven by a servo copy fed 8 uA, so each input carries 7.6 to 7.8 uA at every
corner into matched poly loads (0.41 V to 0.56 V below vdd), a latch that decides three gate delays
after ph1s falls and holds until ph1s rises, and a nor2 register behind one inverter on each latch
node. It draws about 31 uA. Failures met on the way (comparator bench, schematic):

1. Releasing the sense reset at the rise of ph1s read 2.04% of A at tt 27 C, and holding it for two
   gate delays into the window 0.52% to 0.56%, which confirmed the charge left on xo at the end of
   ph2 as the main part of the old mean offset.
2. With a regular-Vt replica the held reset dumped xo's charge into vref, which recovered after the
   release while sense kept the moved level (10.5 mV below vref at X = 0, tt). The lvt replica and
   the 450 fF on vref cut it to 3.3 mV, of which 1.2 mV is cell 2's real held current.
3. A latch precharge inside the window kicked sense by 2 mV. The latch now precharges at the rise
   of ph1s, while the reset still holds sense.
4. A 0.8 ns strobe ended before the latch resolved at ss -40 C, so every decision there was 0,
   even at +117% of A. The latch now evaluates from the strobe until the next ph1s.
5. A nand2 register on the latch nodes loaded them according to its own state and gave 2.66% of A
   of hysteresis at ff 85 C. One inverter on each node and a nor2 register bring it to 0.70%.
6. An lvt input pair gave a sigma of 1.27% and 3.93% at 3 sigma at ff over 30 samples. The servo
   pair on regular-Vt devices gives 2.15%.
7. The old clamp (w=8 l=0.5) leaked 0.12 to 0.30 uA at 85 C, 1.2% to 3% of A of mean offset. The
   clamps are now narrow and long and leak under 20 nA.
8. At ss cell 2 in the comparator bench delivers 2% to 4.4% of A less than it is given, so one ss
   sample began its down ramp beyond its threshold. The ramps were widened.

Open: dout changes 15.5 to 15.8 ns after the rising edge at ss -40 C, against 15 ns in the plan,
because ph1s is 12.3 ns long there (kimzo_clkgen) and the latch adds about 1.7 ns. The ss mean of
+1.15% of A has no cause found yet. The bench takes about 68 CPU-seconds a run, mostly in
kimzo_clkgen's time points, against the 15 s that the CPU budget assumed.

The slow corner at the two supply ends
--------------------------------------
At ss and -40 C the whole run misses B error (3.25%, positive inputs 2.7% low, bo over xo 0.781
instead of 0.8) and settling (no figure) at 1.62 V, while the crossing at 1.98 V meets both (slope
1.39%, settling 32.4 ns, extracted core). The misses at the slow corner are therefore a matter of
headroom at the low supply, most likely the mirror's cascodes at the j nodes for positive inputs.
This has not been traced further yet.

Starved routes at the slow corner
---------------------------------
slope at ss 1.62 V -40 C read every positive input 2.1% to 3.3% low, on the schematic (2.83%) as
well as on the extracted core (3.25%). Node voltages saved in a copy of the schematic deck showed
xo at 0.91 V while the dump it was routed to sat at 0.75 V: the route's 1 um nfet_01v8_lvt half
has little drive with its source that high at ss -40 C, and the pfet half none, so cell 2 delivered
its held current 0.16 V above the cells' input level, where its output conductance costs about
2.7% of A. The loop's xin routes sit at the same level. Attempts (slope, ss -40 C, extracted):

1. The nfet halves of the xo and bo routes to xin and to the dump at 4 um: 1.69%, with 1.15% at
   tt 27 C, 1.17% at tt -40 C, 1.48% at ss 85 C, 0.89% at ff -40 C and 1.65% at ff 85 C. Kept.
2. The same four at 8 um: 1.76%. The remaining loss is elsewhere, so 4 um stays.

The settling floor was the ncas line
------------------------------------
With the routes at 4 um, settling at ss gave 45.1 ns at -40 C (cell 2's xo 0.46% of A from settled
after its longest window) and 38.4 ns at 85 C, still on the floor of about 0.5% of A noted above.
In a copy of the ss -40 C deck with every bias line buffered by an ideal unity-gain source from
kimzo_bias, cell 2 settled to 0.01% of A and the figure became 26.7 ns, so the floor was the bias
lines' memory of earlier currents. Buffering one line at a time gave 35.4 ns for ncas alone,
43.5 ns for pbias alone and no figure for pcas alone. ncas came from a quarter-width diode at
10 uA, about 16 kohm behind 1.6 pF, and every n cascode's source kicks it with the signal. Its
generator now runs at 40 uA (four p units into a diode of one n unit's width, the same current
density and so the same level), a quarter of the impedance: settling at ss gives 37.9 ns at
-40 C and 25.1 ns at 85 C (extracted core). This costs 30 uA of supply current.

The comparator bench, cut to the sense node's loads
----------------------------------------------------
The comparator bench took about 44 CPU-seconds a run (90 runs), mostly in kimzo_clkgen's time
points. Its phases now come from ideal sources with each line's half-supply crossings from the
clkgen bench at ff 85 C, the corner with the shortest sense window (benches/lib/phases.sp), and
a run takes about 15 s. Failures met on the way (comparator, schematic):

1. With every line switching at the same instant on 0.2 ns ramps, cell 2 held 4.2% of A more than
   it was given at ff, so no up ramp started below the threshold. With each line's own crossing
   (ph2b rises 0.03 ns before ph2 falls, ph1s opens 0.06 ns after) and 0.17 ns ramps the held
   error at ff was -0.35% of A, as with kimzo_clkgen. Cell 2's held current depends on the order
   of its switch and dummy edges within tens of ps; kimzo_clkgen keeps that order at every corner
   the clkgen bench runs, and it is not otherwise guarded.
2. 11 of the 90 runs gave no figure because the held reading jumped by 1% to 3% of A in single
   periods. The reading is taken at the end of ph1, when xo flows into xin, and the ±A steering
   moved xin by about 20 mV through the 2 kohm stand-in for cell 1, so the reading followed the
   decision. The stand-in is now 20 ohm, and every run gives a figure.
3. Reading the held current inside the sense window instead gave a reading 30% short of the step,
   since part of cell 2's current charges xo while the sense node integrates. Not kept.

Integration options do not buy CPU time
---------------------------------------
A 20-cycle copy of the loop deck at tt 27 C (extracted core, four runs side by side) took
152 CPU-seconds with gear integration, 98 s with the trapezoidal rule and 120 s with gear and
bypass=1, and 145 s with the schematic core. The trapezoidal run read a map error of 4.84% with a
code error, and the bypass run 1.45%, against 0.71% with gear, so neither was kept: the loop's
cost is the BSIM4 evaluation of about 1,300 transistors at every step, with the 0.5 ns maximum step
setting about 60% of the steps and the clock and latch edges the rest.

The flip-flop flips were KLU's pivoting
---------------------------------------
A 20-cycle copy of the loop deck at tt 27 C (extracted core) gave one code error, and the same run
with ngspice's own sparse solver in place of KLU gave none, at 1.6 times the CPU time. Saving the
nodes of the D1 register (a kit dfrtp_1) in a copy of the KLU run showed its slave latch
(a_1108_47# and a_1283_21#) solved from 1.8 V and 0 V into the opposite state between two time
points 9 ns after the rising clock edge, as the three comparators latched, while its clock, reset,
D input and master nodes stood still. The same deck with pivrel=0.1 flipped at the same instant,
and with pivrel=0.5 it did not flip in the 20 cycles, with the same number of time points.
Attempts on code_timing:

1. A 0.25 ns maximum step (loop, tt -40 C, schematic, 52 cycles): no code error, at about twice the
   CPU time of the loop (time step and the kit flip-flops, above). Not kept.
2. The sparse solver (20 cycles, tt 27 C, extracted): no code error, at 1.6 times the CPU time. Not
   kept.
3. pivrel=0.5 with KLU, set once in the [spice] options of both sign-off configurations: no code
   error in the 20 cycles, at the same CPU time. The 100-cycle loops at the six points (extracted
   core, with the 4 um routes and the 40 uA ncas line) still gave 1 code error at tt 85 C, 2 at
   ff -40 C and 2 at ff 85 C, and none at tt -40 C or at ss. Before this change the same loops had
   given 1 at tt -40 C and 1 at ff 85 C. The setting is kept, since it removes one known flip and
   costs nothing, but it is not a cure.

After these three attempts code_timing stayed unmet. Every flip examined was a slave latch solved
into its other state within one time point while its own inputs stood still, which a physical
latch does not do. A fourth attempt, trtol=1, removed the flips (below).

The model of the map
--------------------
model/kimzo_map.sv is the real-number model: X(n+1) = B(D)·X(n) - A·s(n) + δ(D) for each channel,
with B taken apart for positive and negative X, A for each sign of s, the zero-input output δ for
each code and the held current's supply sensitivity. The model bench takes these from one
channel's block runs at the corner (reset-mode plateaus of two periods at +0.6 A, zero and -0.6 A
for each code, two periods at a supply 50 mV closer to 1.8 V, then a released orbit whose steering
currents give A for each sign). Its one-step agreement is judged on that orbit, 100 cycles with a
fixed pseudo-random code sequence, with the model stepping from each transistor X(n), D(n) and
s(n). First runs (signoff sim, model, extracted core): 0.94% of A at tt, 1.48% at ss and 1.10% at
ff, against the 2% row.

The bench first held the channel with its clock generator, as the slope bench does, and took
6.3 CPU-minutes for the orbit's run and 2.7 for each run at a comparator offset, so its nine runs
would have cost about 35 CPU-minutes. The phases now come from ideal sources at the clock
generator's edge times (benches/lib/phases.sp, as in the comparator bench), with the track window
steered to rsk in reset and to trk once running, and the plateaus are two periods long, which
reads within 0.07% of A of a third period. A corner now takes about 4 CPU-minutes in all.

The ones fraction at the lower edge
-----------------------------------
With symmetric steering the model's streams gave ones fractions of 0.446 to 0.505 over tt, ss and
ff at comparator offsets of -5% and +5% of A (model bench, extracted core), so the ones row missed
at -5% at every corner, as the ideal equations had foreseen. The steering was made deliberately
asymmetric:

1. The -a sink 5% stronger (XMAN w=4.2). The ones fraction fell to 0.432 at tt and -5%, because
   s = +1 subtracts the sink's current, so a stronger sink pushes X negative. A sign slip, undone.
2. The +a source 5% stronger (XMAP w=8.4, 10.5 uA). The ones fraction is 0.466 to 0.525 over the
   three corners and both offsets (model bench at tt, ss and ff, extracted core), and the row is
   met. Its cost is map error: the loop's map error is judged against one A, the mean of both
   signs, so the 2.5% of A on each side adds to it. loop20 at tt read 1.97% of A against 0.62%
   before (extracted core). Peak X moves by about 3% of A.

The transition fraction
-----------------------
Every stream of the model makes transitions in 0.736 to 0.750 of its bits at every corner and
offset, against the window of 0.46 to 0.54. The map's sign stream is anti-persistent: for
0 < X(n) < A/B the next X is negative, and A/B is at least 0.55 A for every code. Three attempts,
each an iteration of the model with the parameters of tests/cases (scripts/stream_attempts.py,
make stream-attempts), all at tt, ss and ff and offsets of -5% and +5% of A:

1. The 5% steering asymmetry of the ones row: 0.736 to 0.748. It leaves the transitions alone.
2. Every second decision delivered, the map clocked at 20 MHz with the normalizer taking every
   decision: 0.495 to 0.517 with the asymmetry, ones 0.461 to 0.524, longest run 17. On the model
   it meets all three stream rows. Its cost is a 20 MHz clock for the map at every corner, where
   cell 2 settles in 36 ns at ss -40 C (settling bench, extracted core) against a tracking window
   of about 21 ns, so the cells would need about twice their bias current (about 0.5 mW more), and
   a clock input or a doubler at 20 MHz, a change of the IP's ports. Not adopted.
3. Every third decision delivered: 0.453 to 0.486, below the window at some points, at three
   times the map clock. Not adopted.

After these attempts transition_fraction stays unmet in signoff/pending, with the model's figure
of 0.737 to 0.749.

CPU time of the whole run
-------------------------
The whole .ci/run of 56c95a8 took 221.7 CPU-minutes against the budget of 200, and the model,
the test logic, its flow and two more faults add about 25. The loop's eleven runs take about 130
of it. A 10-cycle copy of the loop deck at tt (extracted core) spends 73% of its time loading
BSIM4 devices, at 4.4 Newton iterations for each of about 330 time points a cycle.

1. A 1 ns maximum step in place of 0.5 ns (loop, tt -40 C and ff 85 C, extracted core): both runs
   were still unfinished after 13 CPU-minutes each, about what a whole 0.5 ns run takes (10 to 16
   minutes in the run of 56c95a8), when they were stopped. Their step statistics were not read.
   Not kept.
2. The comparators' kit delay cells replaced by two inverters each, in a copy of the 10-cycle deck
   only: 9% fewer Newton iterations and 7% fewer time points. A comparator with a new strobe timing
   would have to pass its bench and the loop again at every corner. Not done.
3. KLU's pivrel=0.5 against the default: the same time points and iterations. No gain.

Kept: the slope bench holds each level for three periods instead of four (b_ratio at tt 85 C moved
from 1.21% to 1.30%), the loop releases its reset 200 ns earlier, the stretch loop at 20 MHz runs
50 cycles instead of 100, and the model bench runs on ideal phases. The budget is still missed; the
README records the sum of the last whole run.

The truncation tolerance and the solver were costed again on short copies of the loop deck that
signoff wrote for the hold-rail netlist (extracted core, one ngspice thread each, six or eight copies
side by side on this 8-core machine). At tt 27 C the copy runs 20 cycles, at ff 85 C 30 cycles,
where the flips of the run synchronizer had been seen. CPU seconds, accepted time points and the
loop script's figures over the cycles run:

.. list-table::
   :header-rows: 1

   * - Options beside klu, gear and pivrel=0.5
     - Point
     - CPU s
     - Time points
     - Map error
     - Code errors
   * - trtol=1 (kept)
     - tt 27 C
     - 430
     - 16,277
     - 1.98%
     - 0
   * - default trtol
     - tt 27 C
     - 245
     - 8,449
     - 1.93%
     - 0
   * - trtol=1, reltol=2e-3
     - tt 27 C
     - 355
     - 12,885
     - 2.00%
     - 0
   * - trtol=1, abstol=1e-10
     - tt 27 C
     - 423
     - 16,266
     - 1.98%
     - 0
   * - sparse solver, default trtol
     - tt 27 C
     - 375
     - 8,456
     - 1.93%
     - 0
   * - trtol=1, 1 ns maximum step
     - tt 27 C
     - 400
     - 14,335
     - 1.97%
     - 0
   * - trtol=1 (kept)
     - ff 85 C
     - 850
     - 21,855
     - 2.05%
     - 0
   * - trtol=2
     - ff 85 C
     - 754
     - 17,722
     - 1.99%
     - 0
   * - trtol=3
     - ff 85 C
     - 679
     - 15,778
     - 2.13%
     - 0
   * - default trtol
     - ff 85 C
     - 550
     - 11,939
     - 1.91%
     - 0
   * - default trtol, gmin=1e-10
     - ff 85 C
     - 553
     - 11,910
     - 1.92%
     - 1
   * - default trtol, pivrel=1
     - ff 85 C
     - 563
     - 11,928
     - 1.96%
     - 0
   * - default trtol, rshunt=1e12
     - ff 85 C
     - 551
     - 11,880
     - 1.93%
     - 0

The map errors of different options are not comparable cycle by cycle, since the orbits part
after a few cycles. Most time points fall in three clusters, the rising clock edge, the end of the
sense window and the falling clock edge (about 440 of 640 a period at trtol=1); the 0.5 ns step
sets the rest, so a longer maximum step buys little. At most the default truncation tolerance
saves 1.55 to 1.76 times, and with it a code error, the mark of a flip-flop flip, came back
within 30 cycles at ff 85 C (the gmin copy; its latch nodes were not saved). The eleven loop
runs would still take about 190 CPU-minutes alone, so no option brings the
whole run within 200 CPU-minutes, and trtol=1 is kept.

For the benches that hold the channel in reset or run on ideal phases, where no flip-flop is
clocked, the default tolerance was run beside trtol=1 (signoff sim, one run each, hand runs):
slope at tt 27 C 159 against 239 CPU-s, settling at ss -40 C 123 against 189, supply_step at
tt 85 C 250 against 401, comparator at tt 27 C 43 against 69 and model at tt 27 C 392 against 539.
The figures moved by up to 0.11% of A on slope's zero-input output, 0.12% of A on the comparator
offset and 0.19% of A on the supply step, and the model's zero-input outputs by 0.4% to 0.6% of A.
The saving, about 60 CPU-minutes of the whole run, does not close the gap either, so these benches
also keep trtol=1.

A flip of the run synchronizer cost a whole cycle
-------------------------------------------------
The whole run of 5275bb0 missed function_corners at ff 85 C with 6.92% of A (loop, extracted
core), against 0.69% in the run before. One cycle carried almost all of it: in cycle 22 none of
the three channels steered, because trk stayed low for the whole of ph1 while rsk tracked the
seeds. The run synchronizer of kimzo_clkgen (a kit dfrtp_1) had been solved out of its state for
one cycle, the same numerical flip that made the code errors of code_timing, which that run counted
12 times over its eleven loops (4 at tt 27 C). A flip in the code registers costs only a code, but a
flip in the synchronizer costs the cycle's steering, so the flips could no longer be left in
pending.

The transient's truncation tolerance was tightened to trtol=1 for every bench, in the [spice]
options of both configurations. The same loop at ff 85 C then read 2.07% of A with no code error,
and at tt 27 C 1.93% with none (against 4), at 1.8 times the time points of the default
(64,907 rows against 35,391). This is the fourth attempt on code_timing after the three above, and
the first that removes the flips without the 0.25 ns step. The six loop points (tt, ss and ff at
-40 C and 85 C, extracted core, commit 5275bb0 with trtol=1) then gave no code error and map errors
of 1.58% to 2.13% of A, so code_timing is met and leaves signoff/pending. Its cost lands on the CPU
budget. The model's parameters in tests/cases, the stream cases and the test windows were made
again with trtol=1.

The +A source's junction perimeter
----------------------------------
When the +A source was widened to 8.4 um its pd and ps were written as 16.98 um instead of
2 x 8.4 + 0.58 = 17.38 um, the rule of every other device in the file. The whole run of f082c99 was
made with 16.98. The perimeter was corrected afterwards, and the whole run of 0a847c7, with the
hold rail as well, is the first whole run with 17.38 um.
