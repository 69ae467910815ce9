* saved nodes and route currents of the three channels
.save v(dout1) v(dout2) v(dout3) v(xdut.d1) v(xdut.d0) v(vdd) v(xdut.vddh) i(vsupply) v(clk)
.save v(xdut.xch1.xo) v(xdut.xch1.bo) v(xdut.xch1.xin) v(xdut.xch1.sense) v(xdut.xch1.dump)
.save v(xdut.xch2.xo) v(xdut.xch2.bo) v(xdut.xch2.xin) v(xdut.xch2.sense) v(xdut.xch2.dump)
.save v(xdut.xch3.xo) v(xdut.xch3.bo) v(xdut.xch3.xin) v(xdut.xch3.sense) v(xdut.xch3.dump)
.save v(xdut.xch1.xsteer.aps) v(xdut.xch1.xsteer.ans)
.save v(xdut.xch2.xsteer.aps) v(xdut.xch2.xsteer.ans)
.save v(xdut.xch3.xsteer.aps) v(xdut.xch3.xsteer.ans)
.save @m.xdut.xch1.xsteer.xmxsn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch1.xsteer.xmxsp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch1.xsteer.xmxin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch1.xsteer.xmxip.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch1.xsteer.xmxdn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch1.xsteer.xmxdp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch1.xsteer.xmbin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch1.xsteer.xmbip.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch1.xsteer.xmbdn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch1.xsteer.xmbdp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch1.xsteer.xmapx.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xch1.xsteer.xmanx.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xch2.xsteer.xmxsn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch2.xsteer.xmxsp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch2.xsteer.xmxin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch2.xsteer.xmxip.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch2.xsteer.xmxdn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch2.xsteer.xmxdp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch2.xsteer.xmbin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch2.xsteer.xmbip.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch2.xsteer.xmbdn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch2.xsteer.xmbdp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch2.xsteer.xmapx.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xch2.xsteer.xmanx.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xch3.xsteer.xmxsn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch3.xsteer.xmxsp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch3.xsteer.xmxin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch3.xsteer.xmxip.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch3.xsteer.xmxdn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch3.xsteer.xmxdp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch3.xsteer.xmbin.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch3.xsteer.xmbip.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch3.xsteer.xmbdn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xch3.xsteer.xmbdp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xch3.xsteer.xmapx.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xch3.xsteer.xmanx.msky130_fd_pr__nfet_01v8_lvt[id]
