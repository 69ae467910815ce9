.subckt kimzo_top vdd vss iref clk rst_n d_force_en d_force1 d_force0 dout1 dout2 dout3

* iref enters on the nbias line
Xbias vdd vss iref pbias pcas ncas vddh kimzo_bias
Xclkgen vdd vddh vss clk rst_n iref ph1 ph1b ph2 ph2b ph1s ph1sb trk trkb rsk rskb kimzo_clkgen
Xnorm vdd vss clk rst_n dout1 dout2 dout3 d_force_en d_force1 d_force0 d1 d1b d0 d0b kimzo_norm

* seeds +a/4, -a/2 and +3a/4 keep the three orbits apart after reset
Xch1 vdd vddh vss ph1 ph1b ph2 ph2b ph1s ph1sb trk trkb rsk rskb d0 d0b d1 d1b pbias pcas iref ncas vdd vss vss vss dout1 kimzo_channel
Xch2 vdd vddh vss ph1 ph1b ph2 ph2b ph1s ph1sb trk trkb rsk rskb d0 d0b d1 d1b pbias pcas iref ncas vss vss vss vdd dout2 kimzo_channel
Xch3 vdd vddh vss ph1 ph1b ph2 ph2b ph1s ph1sb trk trkb rsk rskb d0 d0b d1 d1b pbias pcas iref ncas vdd vdd vss vss dout3 kimzo_channel

* wire loads
Cwd0 d0 vss 10f
Cwd1 d1 vss 10f
Cwph1 ph1 vss 15f
Cwph2 ph2 vss 15f
.ends
