.subckt kimzo_mirror vdd vss g bo d0 d0b d1 d1b pbias pcas ncas

* 1 + d0 + 2*d1 units against the memory device's five give b - 1
* unselected n units dump to vdd and p units to vss, so every unit keeps its current and gate load

* unit 0, always on
XMN0 n0 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC0 c0 ncas n0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0 q0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMPC0 r0 pcas q0 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMSN0 bo vdd c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP0 bo vdd r0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dummy dumps keep unit 0's nodes loaded as the others'
XMDN0 vdd vdd c0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP0 r0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 1, d0
XMN1 n1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC1 c1 ncas n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 q1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMPC1 r1 pcas q1 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMSN1 bo d0 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP1 bo d0 r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN1 vdd d0 c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP1 r1 d0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 2, d1
XMN2 n2 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC2 c2 ncas n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 q2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMPC2 r2 pcas q2 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMSN2 bo d1 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP2 bo d1 r2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN2 vdd d1 c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP2 r2 d1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 3, d1
XMN3 n3 g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC3 c3 ncas n3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 q3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMPC3 r3 pcas q3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMSN3 bo d1 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP3 bo d1 r3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN3 vdd d1 c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP3 r3 d1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cwbo bo vss 8f
Cwg g vss 6f
.ends
