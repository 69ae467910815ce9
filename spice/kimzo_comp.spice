.subckt kimzo_comp vdd vss sense ph1s ph1sb pbias pcas nbias ncas s sb

* reference replica
* one memory unit at 8 ua, the cell's current per unit, so vref is the cells' input level
XMrefp rtop pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ p unit of a memory cell, 8 ua
XMrefpc vref pcas rtop vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ cascode as in the cell
XMrefnc vref ncas rmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ memory cascode
XMrefn rmid vref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one memory unit, so vref is the cells' input level
* The reset still holds xo on vref in the first ns of ph1s, and the charge it brings must not move
* the preamp's reference, because sense keeps the moved level when the reset opens.
XCref vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 450 ff

* sense reset
* lvt nfet half, as on the other switches near 0.6 v
XMrstn sense rst vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles xo and sense within the first ns of ph1s
XMrstp sense rstb vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfet half
XMrstdn sense rstb sense vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the switch
XMrstdp sense rst sense vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the pfet half

* route charge dummies
* half of kimzo_steer's route switch (lvt nfet w=1, pfet w=2), of the same types
XMdummyn sense ph1sb sense vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMrstdn
XMdummyp sense ph1s sense vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMrstp

* clamps
* Narrow and long, so that they leak under 10 nA with sense at vref at 85 C and still carry
* 12 ua a few hundred mv away. The upper clamp returns to vss, not vref, because a lifted vref
* would pull both preamp outputs down on a large positive input.
XMclampn vdd ncas sense vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long: under 10 na at 85 c
XMclampp vss rmid sense vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the lower clamp

* preamp
* Regular-vt inputs match better than lvt ones, but a copy of the lvt replica cannot set their
* current. A servo sets it instead: one input copy, fed 8 ua, drives the gate of its own source
* device until it carries exactly that, and the pair's source devices share the gate.
XMsvp svp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 8 ua
XMsvpc ctrl pcas svp vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ as XMrefpc
XMsvin ctrl vref svs vss sky130_fd_pr__nfet_01v8 w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as an input
XMsvs svs ctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in triode, 20 to 75 mv at 8 ua
XMtail1 tail ctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two servo source devices for the pair's 16 ua
XMtail2 tail ctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMsvs
XMins csense sense tail vss sky130_fd_pr__nfet_01v8 w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.94 mv sigma for the pair
XMinr cref vref tail vss sky130_fd_pr__nfet_01v8 w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMsvin
* cascodes shield sense from the latch
XMcass amp_sense ncas csense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMrefnc
XMcasr amp_ref ncas cref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMrefnc
* about 0.5 v at 8 ua: gain near 14, and the latch inputs sit well above their threshold
XRlds vdd amp_sense vss sky130_fd_pr__res_high_po w=0.35 l=62 $ 62 um of poly: about 0.5 v at 8 ua
XRldr vdd amp_ref vss sky130_fd_pr__res_high_po w=0.35 l=62 $ as XRlds

* strobe and reset timing
Xdelay1 ph1s vss vss vdd vdd delay1 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay2 delay1 vss vss vdd vdd delay2 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay3 delay2 vss vss vdd vdd delay3 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay4 delay3 vss vss vdd vdd delay4 sky130_fd_sc_hd__dlygate4sd3_1
Xdelay5 delay4 vss vss vdd vdd delay5 sky130_fd_sc_hd__dlygate4sd3_1
Xstrobe delay3 ph1s vss vss vdd vdd strobe sky130_fd_sc_hd__nor2_1
* The reset stays on for two delays into ph1s, so xo and sense start the window together from
* vref and the charge left on xo at the end of ph2 is not sensed. It closes again two delays after
* the strobe, once the latch has decided.
Xrstb delay2 delay5 vss vss vdd vdd rstb sky130_fd_sc_hd__or2_1
Xrst rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_1

* latch
* Regular-vt inputs at the preamp's output level. It decides three delays after ph1s falls and
* holds until ph1s rises again, so it precharges while the reset still holds sense. A precharge
* inside the window kicked sense by 2 mV through the preamp, and a short strobe at ss -40 C ended
* before the latch had resolved.
XMltail ltail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch tail, short for speed
XMlins lps amp_sense ltail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.4 mv pair sigma, divided by the preamp gain
XMlinr lpr amp_ref ltail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMlins
XMlns qs qr lps vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair, l=0.3 against offset
XMlnr qr qs lpr vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMlns
XMlps qs qr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the nfets
XMlpr qr qs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMlps
XMlrs qs strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum size
XMlrr qr strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMlrs
XMlrps lps strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMlrs
XMlrpr lpr strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMlrs

* decision register
* Each latch node drives one inverter, so its load does not depend on the register's state. A
* nand2 register on qs and qr gave 1.3% of a of hysteresis at ff. A positive input lowers
* amp_sense, so qr falls and sets s.
Xqsinv qs vss vss vdd vdd qsb sky130_fd_sc_hd__inv_1
Xqrinv qr vss vss vdd vdd qrb sky130_fd_sc_hd__inv_1
Xsetq qsb sbq vss vss vdd vdd sq sky130_fd_sc_hd__nor2_1
Xsetqb qrb sq vss vss vdd vdd sbq sky130_fd_sc_hd__nor2_1

* outputs
Xouts sq vss vss vdd vdd s sky130_fd_sc_hd__buf_2
Xoutsb sbq vss vss vdd vdd sb sky130_fd_sc_hd__buf_2

* wire loads
Cw1 sense vss 3f
Cw2 vref vss 3f
Cw3 rtop vss 1f
Cw4 rmid vss 2f
Cw5 csense vss 1f
Cw6 cref vss 1f
Cw27 ctrl vss 2f
Cw28 svs vss 1f
Cw29 tail vss 2f
Cw7 amp_sense vss 2f
Cw8 amp_ref vss 2f
Cw9 strobe vss 2f
Cw10 ltail vss 1f
Cw11 lps vss 1f
Cw12 lpr vss 1f
Cw13 qs vss 1f
Cw14 qr vss 1f
Cw15 sq vss 1f
Cw16 sbq vss 1f
Cw17 qsb vss 1f
Cw26 qrb vss 1f
Cw18 rstb vss 1f
Cw19 rst vss 1f
Cw20 delay1 vss 1f
Cw21 delay2 vss 1f
Cw22 delay3 vss 1f
Cw23 delay4 vss 1f
Cw24 delay5 vss 1f
.ends
