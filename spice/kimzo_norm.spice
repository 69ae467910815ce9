.subckt kimzo_norm vdd vss clk rst_n dout1 dout2 dout3 d_force_en d_force1 d_force0 d1 d1b d0 d0b

* clock input
* the registers take the falling edge, so a new code reaches the mirrors while cell 2 tracks and bo
* dumps, never while cell 2 holds
xclk_invert clk vss vss vdd vdd clk_falling sky130_fd_sc_hd__clkinv_1
cclk_falling clk_falling vss 3f

* slope code
xmajority dout1 dout2 dout3 vss vss vdd vdd code1 sky130_fd_sc_hd__maj3_1
xparity dout1 dout3 code1 vss vss vdd vdd code0 sky130_fd_sc_hd__xor3_1
ccode1 code1 vss 2f
ccode0 code0 vss 2f

* code register
* dout settles about 15 ns after the rising edge, so the falling edge has 35 ns of setup and the
* code used in each ph1 is still the normalizer of the previous cycle's bits
xregister1 clk_falling code1 rst_n vss vss vdd vdd held1 sky130_fd_sc_hd__dfrtp_1
xregister0 clk_falling code0 rst_n vss vss vdd vdd held0 sky130_fd_sc_hd__dfrtp_1
cheld1 held1 vss 2f
cheld0 held0 vss 2f

* test force
xforce1 held1 d_force1 d_force_en vss vss vdd vdd slope1 sky130_fd_sc_hd__mux2_1
xforce0 held0 d_force0 d_force_en vss vss vdd vdd slope0 sky130_fd_sc_hd__mux2_1
cslope1 slope1 vss 2f
cslope0 slope0 vss 2f

* output pairs
* both drivers of a pair switch from the same level, through a tied nand2 on one side and a clkbuf on the other
xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
xd1_split1 slope1 tie_hi vss vss vdd vdd d1_split1 sky130_fd_sc_hd__nand2_1
xd1_split2 slope1 vss vss vdd vdd d1_split2 sky130_fd_sc_hd__clkbuf_1
cd1_split1 d1_split1 vss 1f
cd1_split2 d1_split2 vss 1f
xd1_drive d1_split1 vss vss vdd vdd d1 sky130_fd_sc_hd__clkinv_2
xd1b_drive d1_split2 vss vss vdd vdd d1b sky130_fd_sc_hd__clkinv_2

xd0_split1 slope0 tie_hi vss vss vdd vdd d0_split1 sky130_fd_sc_hd__nand2_1
xd0_split2 slope0 vss vss vdd vdd d0_split2 sky130_fd_sc_hd__clkbuf_1
cd0_split1 d0_split1 vss 1f
cd0_split2 d0_split2 vss 1f
xd0_drive d0_split1 vss vss vdd vdd d0 sky130_fd_sc_hd__clkinv_2
xd0b_drive d0_split2 vss vss vdd vdd d0b sky130_fd_sc_hd__clkinv_2
.ends
