.subckt kimzo_mirror vdd vss g bo dump d0 d0b d1 d1b pbias pcas ncas

* 1 + d0 + 2*d1 units against the memory device's five give b - 1
* each unit's n and p halves meet at one node, so only their difference, x/5, is steered; the
* p current never passes a switch and both cascodes stay saturated at the bo or dump level

* unit 0, always on
* its dump switches stay off and load j0 as the other units' load theirs
XMN0 n0 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the memory unit, so b - 1 is a ratio of units
XMNC0 j0 ncas n0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the memory cascode density
XMP0 q0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ matched to one of cell 2's j units
XMPC0 j0 pcas q0 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ cascode as in the cell
XMSN0 bo vdd j0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries at most 2.4 ua, minimum size
XMSP0 bo vss j0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMDN0 dump vss j0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bo switch
XMDP0 dump vdd j0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bo switch

* unit 1, d0
XMN1 n1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the memory unit, so b - 1 is a ratio of units
XMNC1 j1 ncas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the memory cascode density
XMP1 q1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ matched to one of cell 2's j units
XMPC1 j1 pcas q1 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ cascode as in the cell
XMSN1 bo d0 j1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries at most 2.4 ua, minimum size
XMSP1 bo d0b j1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMDN1 dump d0b j1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bo switch
XMDP1 dump d0 j1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bo switch

* unit 2, d1
XMN2 n2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the memory unit, so b - 1 is a ratio of units
XMNC2 j2 ncas n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the memory cascode density
XMP2 q2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ matched to one of cell 2's j units
XMPC2 j2 pcas q2 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ cascode as in the cell
XMSN2 bo d1 j2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries at most 2.4 ua, minimum size
XMSP2 bo d1b j2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMDN2 dump d1b j2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bo switch
XMDP2 dump d1 j2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bo switch

* unit 3, d1
XMN3 n3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the memory unit, so b - 1 is a ratio of units
XMNC3 j3 ncas n3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the memory cascode density
XMP3 q3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ matched to one of cell 2's j units
XMPC3 j3 pcas q3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ cascode as in the cell
XMSN3 bo d1 j3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries at most 2.4 ua, minimum size
XMSP3 bo d1b j3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMDN3 dump d1b j3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bo switch
XMDP3 dump d1 j3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bo switch
.ends
