.subckt kimzo_clkgen vdd vddh vss clk rst_n nbias ph1 ph1b ph2 ph2b ph1s ph1sb trk trkb rsk rskb

* clock input
xclk_invert clk vss vss vdd vdd clk_n sky130_fd_sc_hd__clkinv_1
xclk_restore clk_n vss vss vdd vdd clk_p sky130_fd_sc_hd__clkinv_1
cclk_n clk_n vss 4f
cclk_p clk_p vss 2f

* non-overlap pair
xphase1 clk_n ph2_fb vss vss vdd vdd ph1_int sky130_fd_sc_hd__nor2_1
xphase2 clk_p ph1_fb vss vss vdd vdd ph2_int sky130_fd_sc_hd__nor2_1
cph1_int ph1_int vss 4f
cph2_int ph2_int vss 3f

* gap and sense window delays
* each delay charges a mim capacitor from one bias unit (10 ua) until a kit inverter trips, so it
* follows c*vdd/2/i and not the kit's gate delays; a chain of delay cells gave the same window at
* five times the simulation cost
* local bias legs
* the starved devices kick their gates at every edge, so they get lines of their own and the
* shared bias lines see only a gate load
XMLN lp nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n unit, 10 ua
XMLP lp lp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p unit diode, mirrors the leg to the starved gates
XMLP2 ln lp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMLP
XMLN2 ln ln vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMLN
clp lp vss 2f
cln ln vss 2f

* ph1_fb and ph2_fb: falling edge delayed about 3 ns, for the non-overlap gaps
XMG1S g1a lp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMLP
XMG1P g1 ph1_int g1a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved inverter, minimum width for the least gate load
XMG1N g1 ph1_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pfet
XCG1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 ff, 3 ns at 10 ua
xg1_detect g1 vss vss vdd vdd ph1_fb sky130_fd_sc_hd__inv_1
cph1_fb ph1_fb vss 2f

XMG2S g2a lp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMLP
XMG2P g2 ph2_int g2a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMG1P
XMG2N g2 ph2_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMG1N
XCG2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XCG1
xg2_detect g2 vss vss vdd vdd ph2_fb sky130_fd_sc_hd__inv_1
cph2_fb ph2_fb vss 2f

* sense window
* it opens as ph2 ends, not as ph1 begins, so cell 2's held current reaches the comparator through
* the non-overlap gap instead of discharging a floating xo
xph2_invert ph2_int vss vss vdd vdd ph2_n sky130_fd_sc_hd__inv_1
cph2_n ph2_n vss 1f
XMSS sa ln vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMLN
XMSN sw ph2_n sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMG1N
XMSP sw ph2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMG1P
XCS sw vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ about 100 ff, gap plus 4.4 ns (ff) to gap plus 8 ns (ss)
xsense_detect sw vss vss vdd vdd sense_end sky130_fd_sc_hd__inv_1
csense_end sense_end vss 2f
xtrack_delay sense_end vss vss vdd vdd track_start sky130_fd_sc_hd__dlygate4sd3_1
ctrack_start track_start vss 2f

* run synchronizer
* the flops are clocked from ph2_int rather than clk_n so that run moves only after ph1 has fallen
xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
xsync_clock ph2_int vss vss vdd vdd sync_clock sky130_fd_sc_hd__clkbuf_1
xsync1 sync_clock tie_hi rst_n vss vss vdd vdd sync sky130_fd_sc_hd__dfrtp_1
xsync2 sync_clock sync rst_n vss vss vdd vdd run sky130_fd_sc_hd__dfrtp_1
csync_clock sync_clock vss 2f
xrun_invert run vss vss vdd vdd run_n sky130_fd_sc_hd__inv_1
csync sync vss 1f
crun run vss 2f
crun_n run_n vss 1f

* sense and track gating
* track_start is one delay cell after sense_end so that trk rises only after ph1s has fallen
xsense_end_invert sense_end vss vss vdd vdd sense_end_n sky130_fd_sc_hd__clkinv_1
xsense ph2_n sense_end_n vss vss vdd vdd ph1s_n sky130_fd_sc_hd__nand2_1
xtrack ph1_int track_start run vss vss vdd vdd trk_n sky130_fd_sc_hd__nand3_1
xreset_track ph1_int track_start run_n vss vss vdd vdd rsk_n sky130_fd_sc_hd__nand3_1
csense_end_n sense_end_n vss 1f
cph1s_n ph1s_n vss 2f
ctrk_n trk_n vss 2f
crsk_n rsk_n vss 2f

* output pairs
* the four phase drivers run from vddh, so a supply step neither reaches a held gate nor changes
* the charge that a switch and its dummies exchange when a cell samples
* both drivers of a pair switch from the same level
* the one-stage side is a nand2 with an input tied high, whose stacked pull-down makes up for the first stage of the clkbuf side
xph1_split1 ph1_int tie_hi vss vss vdd vdd ph1_split1 sky130_fd_sc_hd__nand2_1
xph1_split2 ph1_int vss vss vdd vdd ph1_split2 sky130_fd_sc_hd__clkbuf_1
cph1_split1 ph1_split1 vss 1f
cph1_split2 ph1_split2 vss 1f
xph1_drive ph1_split1 vss vss vddh vddh ph1 sky130_fd_sc_hd__clkinv_4
xph1b_drive ph1_split2 vss vss vddh vddh ph1b sky130_fd_sc_hd__clkinv_4

xph2_split1 ph2_int tie_hi vss vss vdd vdd ph2_split1 sky130_fd_sc_hd__nand2_1
xph2_split2 ph2_int vss vss vdd vdd ph2_split2 sky130_fd_sc_hd__clkbuf_1
cph2_split1 ph2_split1 vss 1f
cph2_split2 ph2_split2 vss 1f
xph2_drive ph2_split1 vss vss vddh vddh ph2 sky130_fd_sc_hd__clkinv_4
xph2b_drive ph2_split2 vss vss vddh vddh ph2b sky130_fd_sc_hd__clkinv_4

xph1s_split1 ph1s_n tie_hi vss vss vdd vdd ph1s_split1 sky130_fd_sc_hd__nand2_1
xph1s_split2 ph1s_n vss vss vdd vdd ph1s_split2 sky130_fd_sc_hd__clkbuf_1
cph1s_split1 ph1s_split1 vss 1f
cph1s_split2 ph1s_split2 vss 1f
xph1s_drive ph1s_split2 vss vss vdd vdd ph1s sky130_fd_sc_hd__clkinv_4
xph1sb_drive ph1s_split1 vss vss vdd vdd ph1sb sky130_fd_sc_hd__clkinv_4

xtrk_split1 trk_n tie_hi vss vss vdd vdd trk_split1 sky130_fd_sc_hd__nand2_1
xtrk_split2 trk_n vss vss vdd vdd trk_split2 sky130_fd_sc_hd__clkbuf_1
ctrk_split1 trk_split1 vss 1f
ctrk_split2 trk_split2 vss 1f
xtrk_drive trk_split2 vss vss vdd vdd trk sky130_fd_sc_hd__clkinv_4
xtrkb_drive trk_split1 vss vss vdd vdd trkb sky130_fd_sc_hd__clkinv_4

xrsk_split1 rsk_n tie_hi vss vss vdd vdd rsk_split1 sky130_fd_sc_hd__nand2_1
xrsk_split2 rsk_n vss vss vdd vdd rsk_split2 sky130_fd_sc_hd__clkbuf_1
crsk_split1 rsk_split1 vss 1f
crsk_split2 rsk_split2 vss 1f
xrsk_drive rsk_split2 vss vss vdd vdd rsk sky130_fd_sc_hd__clkinv_4
xrskb_drive rsk_split1 vss vss vdd vdd rskb sky130_fd_sc_hd__clkinv_4
.ends
