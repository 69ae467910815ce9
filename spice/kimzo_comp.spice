.subckt kimzo_comp vdd vss sense ph1s ph1sb pbias pcas nbias ncas s sb

* reference replica
* one memory unit at 8 uA, the cell's current per unit, so vref follows the cells' vgs
XMrefp rtop pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMrefpc vref pcas rtop vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMrefnc vref ncas rmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrefn rmid vref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense reset
* minimum size, for the least charge when it opens
XMrstn sense rst vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrstp sense rstb vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamps
* w=8 l=0.5: 12.5 uA about 0.3 V from vref, a few nA of leakage at vref
XMclampn vdd ncas sense vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The upper clamp returns to vref, so it carries no current with sense at vref. Returned to a
* rail, it would leak 0.15 uA at ff.
XMclampp vref rmid sense vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* route charge dummies
* minimum size, set against the route switch (nfet w=1, pfet w=2) whose charge they cancel
* when ph1s falls
XMdummyn sense ph1sb sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdummyp sense ph1s sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamp
* nfet_01v8 at vref runs in weak inversion (gm/I near 13) and matches better than lvt.
* w=6 l=2.5: 4.8 mV um pair constant gives 1.2 mV sigma, about 6.6 uA a side
XMins csense sense vss vss sky130_fd_pr__nfet_01v8 w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinr cref vref vss vss sky130_fd_pr__nfet_01v8 w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascodes as wide as the inputs, short for a small node
XMcass amp_sense ncas csense vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcasr amp_ref ncas cref vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 75 kohm: gain near 6 at 0.5 V drop
XRlds vdd amp_sense vss sky130_fd_pr__res_high_po w=0.35 l=75
XRldr vdd amp_ref vss sky130_fd_pr__res_high_po w=0.35 l=75
* A full-scale positive input lifts vref through the upper clamp and pulls both outputs low.
* The floors hold them near 0.8 V, where the second stage still works.
* minimum size, a few nA at rest
XMfloors vdd rtop amp_sense vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfloorr vdd rtop amp_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strobe
* The strobe trails the fall of ph1s by about 1.4 ns, so the preamp settles on the held sense.
Xdelay1 ph1s vss vss vdd vdd delay1 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay2 delay1 vss vss vdd vdd delay2 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay3 delay2 vss vss vdd vdd delay3 sky130_fd_sc_hd__dlygate4sd3_1
Xstrobe delay3 vss vss vdd vdd strobe sky130_fd_sc_hd__inv_2

* second stage
* a mirror-loaded pair turns the preamp's difference into one rail-to-rail decision, so the
* decision keeps its sign however far the clamps let sense swing
XMotail otail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n unit, 10 ua
XMoref omir amp_ref otail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMosen dec amp_sense otail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMomd omir omir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMomo dec omir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its threshold offset is divided by both gains
Xdec1 dec vss vss vdd vdd decb sky130_fd_sc_hd__inv_1
Xdec2 decb vss vss vdd vdd decd sky130_fd_sc_hd__inv_1

* decision register
* captured on the strobe; rst_n of the flop is tied high, because the first strobe defines it
Xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
Xflop strobe decd tie_hi vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
Xqb q vss vss vdd vdd qb sky130_fd_sc_hd__inv_1

* reset control
* sense is held from the rise of ph1s until the strobe has captured the decision
Xrstb ph1s delay3 vss vss vdd vdd rstb sky130_fd_sc_hd__or2_1
Xrst rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_1

* outputs
Xouts q vss vss vdd vdd s sky130_fd_sc_hd__buf_2
Xoutsb qb vss vss vdd vdd sb sky130_fd_sc_hd__buf_2

* wire loads
Cw1 sense vss 3f
Cw2 vref vss 3f
Cw3 rtop vss 1f
Cw4 rmid vss 2f
Cw5 csense vss 1f
Cw6 cref vss 1f
Cw7 amp_sense vss 2f
Cw8 amp_ref vss 2f
Cw9 strobe vss 2f
Cw15 q vss 1f
Cw16 qb vss 1f
Cw18 rstb vss 1f
Cw19 rst vss 1f
Cw20 delay1 vss 1f
Cw21 delay2 vss 1f
Cw22 delay3 vss 1f
Cw25 dec vss 2f
Cw26 omir vss 1f
Cw27 otail vss 1f
.ends
