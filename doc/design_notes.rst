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
