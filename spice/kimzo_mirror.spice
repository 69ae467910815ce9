.subckt kimzo_mirror vdd vss g bo d0 d0b d1 d1b pbias pcas ncas

* 1 + d0 + 2*d1 units against the memory device's five give b - 1
* unselected n units dump to vdd and p units to vss, so every unit keeps its current and gate load

* unit 0, always on
XMN0 n0 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the memory unit, so b - 1 is a ratio of units
XMNC0 c0 ncas n0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the memory cascode density
XMP0 q0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ matched to one of cell 2's j units
XMPC0 r0 pcas q0 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ cascode as in the cell
XMSN0 bo vdd c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in series with 8 ua, minimum size
XMSP0 bo vdd r0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
* dummy dumps keep unit 0's nodes loaded as the others'
XMDN0 vdd vdd c0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP0 r0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 1, d0
XMN1 n1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the memory unit, so b - 1 is a ratio of units
XMNC1 c1 ncas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the memory cascode density
XMP1 q1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ matched to one of cell 2's j units
XMPC1 r1 pcas q1 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ cascode as in the cell
XMSN1 bo d0 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in series with 8 ua, minimum size
XMSP1 bo d0 r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMDN1 vdd d0 c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP1 r1 d0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 2, d1
XMN2 n2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the memory unit, so b - 1 is a ratio of units
XMNC2 c2 ncas n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the memory cascode density
XMP2 q2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ matched to one of cell 2's j units
XMPC2 r2 pcas q2 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ cascode as in the cell
XMSN2 bo d1 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in series with 8 ua, minimum size
XMSP2 bo d1 r2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMDN2 vdd d1 c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP2 r2 d1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 3, d1
XMN3 n3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the memory unit, so b - 1 is a ratio of units
XMNC3 c3 ncas n3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at the memory cascode density
XMP3 q3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ matched to one of cell 2's j units
XMPC3 r3 pcas q3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ cascode as in the cell
XMSN3 bo d1 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in series with 8 ua, minimum size
XMSP3 bo d1 r3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
XMDN3 vdd d1 c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP3 r3 d1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cwbo bo vss 8f
Cwg g vss 6f
.ends
