.subckt kimzo_bias vdd vss nbias pbias pcas ncas vddh

* reference diode
* iref enters on nbias itself, and a plain diode here keeps start-up free of the cascode lines
XMNR nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n unit, the reference diode
XCNB1 vss nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.6 pf with XCNB2, so the drains' kicks move nbias by microvolts
XCNB2 vss nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XCNB1

* start-up pbias, uncascoded
XMNA pst nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n unit
XMPA pst pst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p unit diode

* ncas
* quarter-width diode: vt plus twice the unit overdrive
XMPB ncas pst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four p units, 40 ua: a quarter of the line's impedance, so the cascodes' signal kicks leave no history
XMNB ncas ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of four units' width sets ncas near vt plus twice the overdrive
XCNC1 vss ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.6 pf with XCNC2 against the switched drains under the n cascodes
XCNC2 vss ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XCNB1

* pcas
* quarter-width pfet diode
XMNC pcas nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n unit
XMPC pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter width sets pcas
XCPC1 vdd pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.6 pf with XCPC2: the cascode gates alone hardly load pcas to vdd
XCPC2 vdd pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XCPC1

* pbias
* cascoded n unit into a low-voltage cascode p diode, biased as every p unit is
XMND na nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n unit
XMNDC pbias ncas na vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n cascode
XMPDC pbias pcas pd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p cascode
XMPD pd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p unit diode

* pbias decoupling to vdd
* A vdd step reaches pbias as step * c(to vss) / c(total), and the 16 kohm diode takes
* hundreds of ns to remove it. Ten 200 um2 lvt gates (about 16 pF beside the 4.4 pF of p units)
* keep that below 50 uV per 100 mV, and l=5 keeps their channel time constant under 1 ns.
XCPB1 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 200 um2 gate, l=5 keeps its channel under 1 ns
XCPB2 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XCPB1
XCPB3 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XCPB1
XCPB4 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XCPB1
XCPB5 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XCPB1
XCPB6 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XCPB1
XCPB7 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XCPB1
XCPB8 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XCPB1
XCPB9 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XCPB1
XCPB10 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XCPB1

* quiet hold rail
* vddh supplies the final drivers of the four phase lines and the switch pfets' n-wells, so the
* switches and their dummies take and return charge at one level whatever vdd does. The lines of
* three channels draw about 0.47 pc a period, so 6 kohm keeps vddh within 30 mv of vdd, and 267 pf
* keep the time constant at 1.37 us at 85 c, where a supply step moves vddh by less than 4%
* within a 50 ns hold.
XRH vdd vddh vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.9 $ 6 kohm at 27 c, 5.1 kohm at 85 c and 7 kohm at -40 c
XCH1 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ 15.7 pf of gate, l=20 keeps its channel near 1 ns
XCH2 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH3 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH4 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH5 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH6 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH7 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH8 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH9 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH10 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH11 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH12 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH13 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH14 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH15 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH16 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1
XCH17 vss vddh vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ as XCH1

* start-up
* the diode lifts vddh to within a vt of vdd at power-up, so only the last 0.4 v waits on the filter;
* it stays off with vddh tens of millivolts below vdd
XMPH vddh vddh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its junction adds femtofarads to 267 pf

* wire loads
* pbias and pcas run between vdd shields, so their wiring is loaded to vdd
Cw1 pst vss 3f
Cw2 ncas vss 10f
Cw3 pcas vdd 10f
Cw4 pbias vdd 20f
Cw5 nbias vss 20f
Cw6 na vss 1f
Cw7 pd vss 1f
Cw8 vddh vss 20f
.ends
