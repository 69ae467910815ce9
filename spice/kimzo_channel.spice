.subckt kimzo_channel vdd vddh vss ph1 ph1b ph2 ph2b ph1s ph1sb trk trkb rsk rskb d0 d0b d1 d1b pbias pcas nbias ncas seedp1 seedp2 seedn1 seedn2 dout
Xcore vdd vddh vss xin xo bo dump ph1 ph1b ph2 ph2b d0 d0b d1 d1b pbias pcas ncas kimzo_core
Xsteer vdd vss xo bo xin dump sense s sb ph1s ph1sb trk trkb rsk rskb seedp1 seedp2 seedn1 seedn2 pbias pcas nbias ncas kimzo_steer
Xcomp vdd vss sense ph1s ph1sb pbias pcas nbias ncas s sb kimzo_comp
Xout s vss vss vdd vdd dout sky130_fd_sc_hd__buf_2
.ends
