.subckt kimzo_steer vdd vss xo bo xin dump sense s sb ph1s ph1sb trk trkb rsk rskb seedp1 seedp2 seedn1 seedn2 pbias pcas nbias ncas

* xo routes
* the nfet halves are lvt, since a regular nfet near 0.6 V has almost no drive at ss 1.62 V -40 C
* every route has its drain on the xo side, so the sum of their drain currents is x
XMXSN xo ph1s sense vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: about 1.5 kohm at ss -40 C
XMXSP xo ph1sb sense vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, as the comparator's dummies assume
XMXIN xo trk xin vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: at ss -40 C xin and the dump sit near 0.75 V, where a 1 um lvt half dropped 0.16 V
XMXIP xo trkb xin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet half of the route, minimum charge
XMXDN xo rsk dump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: at ss -40 C xin and the dump sit near 0.75 V, where a 1 um lvt half dropped 0.16 V
XMXDP xo rskb dump vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMXIP

* bo routes
XMBIN bo trk xin vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: at ss -40 C xin and the dump sit near 0.75 V, where a 1 um lvt half dropped 0.16 V
XMBIP bo trkb xin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMXIP
XMBDN bo trkb dump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: at ss -40 C xin and the dump sit near 0.75 V, where a 1 um lvt half dropped 0.16 V
XMBDP bo trk dump vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMXIP

* steering decode
Xsrc trk sb vss vss vdd vdd src sky130_fd_sc_hd__and2_1
Xsrcb trk sb vss vss vdd vdd srcb sky130_fd_sc_hd__nand2_1
Xsnk trk s vss vss vdd vdd snk sky130_fd_sc_hd__and2_1
Xsnkb trk s vss vss vdd vdd snkb sky130_fd_sc_hd__nand2_1

* +a source, one p unit
* steered by pfets from the cascode's drain, so the p current never relies on an nfet near 0.6 V
* The source is 5% stronger than the -a sink on purpose. The map's anti-persistent sign stream
* otherwise sits at the lower edge of the ones window with a comparator offset of -5% of a.
XMAP ap pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=2 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 10.5 ua
XMAPC aps pcas ap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode of the +a unit
XMAPX aps srcb xin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps aps well below the cascode's limit
XMAPD aps src dump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the xin switch

* -a sink, one n unit
XMAN an nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua
XMANC ans ncas an vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode of the -a unit
XMANX xin snk ans vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt switch in series with a cascoded unit
XMAND dump snkb ans vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMANX

* dump
* a diode-connected copy of a memory cell at the cells' own current density, so the dump sits at
* the cells' input level and moves little with the 1.8 x of unused current it takes; a plain diode
* swung 90 mV and pushed the held cells' cascodes out of saturation at 85 C
XMDP1 dp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four p units, 40 ua
XMDP2 dp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMAP
XMDP3 dp3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMAP
XMDP4 dp4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMAP
XMDC1 dump pcas dp1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMAPC
XMDC2 dump pcas dp2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMAPC
XMDC3 dump pcas dp3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMAPC
XMDC4 dump pcas dp4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMAPC
XMDD1 dm dump vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ memory unit size, five for 40 ua
XMDD2 dm dump vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMAN
XMDD3 dm dump vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMAN
XMDD4 dm dump vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMAN
XMDD5 dm dump vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMAN
XMDDC dump ncas dm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the five memory cascodes in one

* reset seed
* quarter-a units chosen by the ties seedp1 (+a/4), seedp2 (+a/2), seedn1 (-a/4), seedn2 (-a/2)
Xep1 rsk seedp1 vss vss vdd vdd ep1b sky130_fd_sc_hd__nand2_1
Xep2 rsk seedp2 vss vss vdd vdd ep2b sky130_fd_sc_hd__nand2_1
Xen1 rsk seedn1 vss vss vdd vdd en1 sky130_fd_sc_hd__and2_1
Xen2 rsk seedn2 vss vss vdd vdd en2 sky130_fd_sc_hd__and2_1
XMSP1 sp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua
XMSP1C sp1c pcas sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at the unit's width
XMSP1X sp1c ep1b xin vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet, as the +a switch
XMSP2 sp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 ua
XMSP2C sp2c pcas sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the unit's width
XMSP2X sp2c ep2b xin vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet, as the +a switch
XMSN1 sn1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 ua
XMSN1C sn1c ncas sn1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode at the unit's width
XMSN1X xin en1 sn1c vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMANX
XMSN2 sn2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua
XMSN2C sn2c ncas sn2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at the unit's width
XMSN2X xin en2 sn2c vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMANX

* wire loads
Cwxin xin vss 8f
Cwsense sense vss 5f
Cwdump dump vss 8f
Cwdm dm vss 2f
Cwaps aps vss 2f
Cwans ans vss 2f
Cwsrc src vss 2f
Cwsnk snk vss 2f
Cwsrcb srcb vss 2f
Cwsnkb snkb vss 2f
.ends
