.subckt kimzo_memcell vdd vddh vss d g ph phb pbias pcas ncas

* bias j, five 8 ua p units matched to the slope mirror's
XMP1 p1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 0.8 of a p unit
XMP2 p2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ as XMP1
XMP3 p3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ as XMP1
XMP4 p4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ as XMP1
XMP5 p5 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ as XMP1
XMPC1 d pcas p1 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ short cascode, 0.3 v across it at ss
XMPC2 d pcas p2 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ as XMPC1
XMPC3 d pcas p3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ as XMPC1
XMPC4 d pcas p4 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ as XMPC1
XMPC5 d pcas p5 vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ as XMPC1

* memory device, five units
* 4/4 units set tau near 3 ns with the mirror's gates and keep sigma(vt) near 1.3 mv
XMM1 m g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/4: sigma(vt) near 1.3 mv a unit
XMM2 m g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMM1
XMM3 m g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMM1
XMM4 m g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMM1
XMM5 m g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMM1
XMMC1 d ncas m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=0.5 keeps the cascode node small
XMMC2 d ncas m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMMC1
XMMC3 d ncas m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMMC1
XMMC4 d ncas m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMMC1
XMMC5 d ncas m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMMC1

* switch with half-size dummies
* the pfets sit in an n-well on the quiet hold rail, so their junctions on g do not follow vdd
* the switch works near 0.6 V, where a regular nfet has about 0.1 V of drive at ss 1.62 V -40 C
* and the pfet half hardly conducts, so the nfet half is lvt
XMSN d ph g vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt 2 um: under 1 kohm at ss -40 C
XMSP d phb g vddh sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balances the nfet's clock feedthrough
XMDN g phb g vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half size takes back half the channel charge
XMDP g ph g vddh sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half of the pfet half
.ends
