* one channel's bias, routes and comparator, without its phases and its core (core.sp)
* cell 1 tracks the bench input in each reset track window, and xo and bo dump
Xbias vdd 0 iref pbias pcas ncas vddh kimzo_bias
Xsteer vdd 0 xo bo xin dump sense s sb ph1s ph1sb trk trkb rsk rskb 0 0 0 0 pbias pcas iref ncas kimzo_steer
Xcomp vdd 0 sense ph1s ph1sb pbias pcas iref ncas s sb kimzo_comp
Xout s 0 0 vdd vdd dout sky130_fd_sc_hd__buf_2
Xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_2

* slope code through 1 kohm, complements from kit inverters
Rd1 d1_src d1 1k
Rd0 d0_src d0 1k
Xd1b d1 0 0 vdd vdd d1b sky130_fd_sc_hd__inv_2
Xd0b d0 0 0 vdd vdd d0b sky130_fd_sc_hd__inv_2

* bench input
* a 20 meg source parked at the cells' input level outside the track window
Rin_src tin park 20meg
Vpark park 0 0.7
XMinn tin rsk xin 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinp tin rskb xin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpkn tin rskb park 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpkp tin rsk park vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(ph1) v(ph2) v(vdd) v(dout) v(d1) v(d0) v(xo) v(bo) v(xin) v(tin) v(sense) v(dump) v(s) @iin[current]
.save @m.xsteer.xmxsn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsteer.xmxsp.msky130_fd_pr__pfet_01v8[id]
.save @m.xsteer.xmxin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsteer.xmxip.msky130_fd_pr__pfet_01v8[id]
.save @m.xsteer.xmxdn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsteer.xmxdp.msky130_fd_pr__pfet_01v8[id]
.save @m.xsteer.xmbin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsteer.xmbip.msky130_fd_pr__pfet_01v8[id]
.save @m.xsteer.xmbdn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsteer.xmbdp.msky130_fd_pr__pfet_01v8[id]
.save @m.xminn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xminp.msky130_fd_pr__pfet_01v8[id]
