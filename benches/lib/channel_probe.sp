* signed route currents, as in the loop
let sg_xs = v(xo) - v(sense)
let sg_xi = v(xo) - v(xin)
let sg_xd = v(xo) - v(dump)
let sg_bi = v(bo) - v(xin)
let sg_bd = v(bo) - v(dump)
let sg_in = v(tin) - v(xin)
let ixo = (@m.xsteer.xmxsn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsteer.xmxsp.msky130_fd_pr__pfet_01v8[id]) * sg_xs / (abs(sg_xs) + 1e-7) + (@m.xsteer.xmxin.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsteer.xmxip.msky130_fd_pr__pfet_01v8[id]) * sg_xi / (abs(sg_xi) + 1e-7) + (@m.xsteer.xmxdn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsteer.xmxdp.msky130_fd_pr__pfet_01v8[id]) * sg_xd / (abs(sg_xd) + 1e-7)
let ibo = (@m.xsteer.xmbin.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsteer.xmbip.msky130_fd_pr__pfet_01v8[id]) * sg_bi / (abs(sg_bi) + 1e-7) + (@m.xsteer.xmbdn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsteer.xmbdp.msky130_fd_pr__pfet_01v8[id]) * sg_bd / (abs(sg_bd) + 1e-7)
let ph1 = v(ph1)
let ph2 = v(ph2)
let vdd = v(vdd)
