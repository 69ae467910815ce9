.subckt kimzo_bias vdd vss nbias pbias pcas ncas

* reference diode
* iref enters on nbias itself, and a plain diode here keeps start-up free of the cascode lines
XMNR nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n unit, the reference diode

* start-up pbias, uncascoded
XMNA pst nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n unit
XMPA pst pst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p unit diode

* ncas
* quarter-width diode: vt plus twice the unit overdrive
XMPB ncas pst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p unit
XMNB ncas ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter width sets ncas near vt plus twice the overdrive

* pcas
* quarter-width pfet diode
XMNC pcas nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n unit
XMPC pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter width sets pcas

* pbias
* cascoded n unit into a low-voltage cascode p diode, biased as every p unit is
XMND na nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n unit
XMNDC pbias ncas na vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n cascode
XMPDC pbias pcas pd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p cascode
XMPD pd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p unit diode

* wire loads
Cw1 pst vss 3f
Cw2 ncas vss 10f
Cw3 pcas vss 10f
Cw4 pbias vss 20f
Cw5 nbias vss 20f
Cw6 na vss 1f
Cw7 pd vss 1f
.ends
