* cell 2, its routes and the comparator with its next stage, biased as in a channel
* The sense node sees the route switch, cell 2's drain, a copy switch and the xo wiring, as in
* the loop. Cell 1 and the slope mirror are left out: xin is held by a bench source, bo has no
* current, and g2 lacks the mirror's gates, which slows cell 2 in the loop but adds nothing to
* the sense node. The held current is read at the routes, so an error of cell 2 is not counted
* as comparator offset. The phases come from ideal sources with the
* clkgen's edge times (phases.sp), since kimzo_clkgen's own time points took most of this bench's
* CPU time; the clkgen is judged by its own bench and in the loop.
.include $ROOT/benches/lib/phases.sp
.include $ROOT/benches/lib/phases_run.sp
Xbias vdd 0 iref pbias pcas ncas vddh kimzo_bias
Xcell2 vdd vddh 0 xo g2 ph2 ph2b pbias pcas ncas kimzo_memcell
Xsteer vdd 0 xo bo xin dump sense s sb ph1s ph1sb trk trkb rsk rskb 0 0 0 0 pbias pcas iref ncas kimzo_steer
Xcomp vdd 0 sense ph1s ph1sb pbias pcas iref ncas s sb kimzo_comp
Xout s 0 0 vdd vdd dout sky130_fd_sc_hd__buf_2
Xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_2
Cwxo xo 0 5f

* copy switch
* the core's copy switch, so cell 2 takes the bench current in ph2 and xo carries its drains
XMcpn tin ph2 xo 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcpp tin ph2b xo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bench input
* sunk from tin, so cell 2 holds j - x and delivers +x in ph1; tin is parked at the cells' input
* level outside ph2
Rin_src tin park 20meg
Vpark park 0 0.65
XMpkn tin ph2b park 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpkp tin ph2 park vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cell 1 stand-in on xin
* stiff, so that the steering current does not move xin with each decision and the held current
* read at the end of ph1 is cell 2's alone, at the cells' input level (through 2 kohm, as cell 1's
* input, the +-a steering moved it by 1% to 3% of a from one decision to the other)
Rxin xin cell1 20
Vcell1 cell1 0 0.65

.save v(ph1) v(vdd) v(dout) v(xo) v(xin) v(sense) v(dump)
.save @m.xsteer.xmxsn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsteer.xmxsp.msky130_fd_pr__pfet_01v8[id]
.save @m.xsteer.xmxin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsteer.xmxip.msky130_fd_pr__pfet_01v8[id]
.save @m.xsteer.xmxdn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsteer.xmxdp.msky130_fd_pr__pfet_01v8[id]
