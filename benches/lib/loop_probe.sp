* signed route currents
* a device probe reads the magnitude of a reversed channel current, so each route takes its sign
* from the voltage across it
let ivdd = -i(vsupply)
* channel 1
let sg_xs = v(xdut.xch1.xo) - v(xdut.xch1.sense)
let sg_xi = v(xdut.xch1.xo) - v(xdut.xch1.xin)
let sg_xd = v(xdut.xch1.xo) - v(xdut.xch1.dump)
let sg_bi = v(xdut.xch1.bo) - v(xdut.xch1.xin)
let sg_bd = v(xdut.xch1.bo) - v(xdut.xch1.dump)
let sg_ap = v(xdut.xch1.xsteer.aps) - v(xdut.xch1.xin)
let sg_an = v(xdut.xch1.xin) - v(xdut.xch1.xsteer.ans)
let ixo1 = (@m.xdut.xch1.xsteer.xmxsn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch1.xsteer.xmxsp.msky130_fd_pr__pfet_01v8[id]) * sg_xs / (abs(sg_xs) + 1e-7) + (@m.xdut.xch1.xsteer.xmxin.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch1.xsteer.xmxip.msky130_fd_pr__pfet_01v8[id]) * sg_xi / (abs(sg_xi) + 1e-7) + (@m.xdut.xch1.xsteer.xmxdn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch1.xsteer.xmxdp.msky130_fd_pr__pfet_01v8[id]) * sg_xd / (abs(sg_xd) + 1e-7)
let ibo1 = (@m.xdut.xch1.xsteer.xmbin.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch1.xsteer.xmbip.msky130_fd_pr__pfet_01v8[id]) * sg_bi / (abs(sg_bi) + 1e-7) + (@m.xdut.xch1.xsteer.xmbdn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch1.xsteer.xmbdp.msky130_fd_pr__pfet_01v8[id]) * sg_bd / (abs(sg_bd) + 1e-7)
let ist1 = @m.xdut.xch1.xsteer.xmapx.msky130_fd_pr__pfet_01v8_lvt[id] * sg_ap / (abs(sg_ap) + 1e-7) - @m.xdut.xch1.xsteer.xmanx.msky130_fd_pr__nfet_01v8_lvt[id] * sg_an / (abs(sg_an) + 1e-7)
* channel 2
let sg_xs = v(xdut.xch2.xo) - v(xdut.xch2.sense)
let sg_xi = v(xdut.xch2.xo) - v(xdut.xch2.xin)
let sg_xd = v(xdut.xch2.xo) - v(xdut.xch2.dump)
let sg_bi = v(xdut.xch2.bo) - v(xdut.xch2.xin)
let sg_bd = v(xdut.xch2.bo) - v(xdut.xch2.dump)
let sg_ap = v(xdut.xch2.xsteer.aps) - v(xdut.xch2.xin)
let sg_an = v(xdut.xch2.xin) - v(xdut.xch2.xsteer.ans)
let ixo2 = (@m.xdut.xch2.xsteer.xmxsn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch2.xsteer.xmxsp.msky130_fd_pr__pfet_01v8[id]) * sg_xs / (abs(sg_xs) + 1e-7) + (@m.xdut.xch2.xsteer.xmxin.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch2.xsteer.xmxip.msky130_fd_pr__pfet_01v8[id]) * sg_xi / (abs(sg_xi) + 1e-7) + (@m.xdut.xch2.xsteer.xmxdn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch2.xsteer.xmxdp.msky130_fd_pr__pfet_01v8[id]) * sg_xd / (abs(sg_xd) + 1e-7)
let ibo2 = (@m.xdut.xch2.xsteer.xmbin.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch2.xsteer.xmbip.msky130_fd_pr__pfet_01v8[id]) * sg_bi / (abs(sg_bi) + 1e-7) + (@m.xdut.xch2.xsteer.xmbdn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch2.xsteer.xmbdp.msky130_fd_pr__pfet_01v8[id]) * sg_bd / (abs(sg_bd) + 1e-7)
let ist2 = @m.xdut.xch2.xsteer.xmapx.msky130_fd_pr__pfet_01v8_lvt[id] * sg_ap / (abs(sg_ap) + 1e-7) - @m.xdut.xch2.xsteer.xmanx.msky130_fd_pr__nfet_01v8_lvt[id] * sg_an / (abs(sg_an) + 1e-7)
* channel 3
let sg_xs = v(xdut.xch3.xo) - v(xdut.xch3.sense)
let sg_xi = v(xdut.xch3.xo) - v(xdut.xch3.xin)
let sg_xd = v(xdut.xch3.xo) - v(xdut.xch3.dump)
let sg_bi = v(xdut.xch3.bo) - v(xdut.xch3.xin)
let sg_bd = v(xdut.xch3.bo) - v(xdut.xch3.dump)
let sg_ap = v(xdut.xch3.xsteer.aps) - v(xdut.xch3.xin)
let sg_an = v(xdut.xch3.xin) - v(xdut.xch3.xsteer.ans)
let ixo3 = (@m.xdut.xch3.xsteer.xmxsn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch3.xsteer.xmxsp.msky130_fd_pr__pfet_01v8[id]) * sg_xs / (abs(sg_xs) + 1e-7) + (@m.xdut.xch3.xsteer.xmxin.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch3.xsteer.xmxip.msky130_fd_pr__pfet_01v8[id]) * sg_xi / (abs(sg_xi) + 1e-7) + (@m.xdut.xch3.xsteer.xmxdn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch3.xsteer.xmxdp.msky130_fd_pr__pfet_01v8[id]) * sg_xd / (abs(sg_xd) + 1e-7)
let ibo3 = (@m.xdut.xch3.xsteer.xmbin.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch3.xsteer.xmbip.msky130_fd_pr__pfet_01v8[id]) * sg_bi / (abs(sg_bi) + 1e-7) + (@m.xdut.xch3.xsteer.xmbdn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xch3.xsteer.xmbdp.msky130_fd_pr__pfet_01v8[id]) * sg_bd / (abs(sg_bd) + 1e-7)
let ist3 = @m.xdut.xch3.xsteer.xmapx.msky130_fd_pr__pfet_01v8_lvt[id] * sg_ap / (abs(sg_ap) + 1e-7) - @m.xdut.xch3.xsteer.xmanx.msky130_fd_pr__nfet_01v8_lvt[id] * sg_an / (abs(sg_an) + 1e-7)
let d1 = v(xdut.d1)
let d0 = v(xdut.d0)
let vddh = v(xdut.vddh)
