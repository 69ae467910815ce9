.subckt kimzo_core vdd vddh vss xin xo bo dump ph1 ph1b ph2 ph2b d0 d0b d1 d1b pbias pcas ncas

* cell 1 tracks xin in ph1
Xcell1 vdd vddh vss xin g1 ph1 ph1b pbias pcas ncas kimzo_memcell

* copy switch, cell 1 to cell 2 in ph2
XMTN xin ph2 xo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, as the cell switches: drive left at ss -40 C
XMTP xin ph2b xo vddh sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, in the cell switches' n-well

* cell 2 holds j - x in ph1 and its gate drives the slope mirror
Xcell2 vdd vddh vss xo g2 ph2 ph2b pbias pcas ncas kimzo_memcell
Xmirror vdd vss g2 bo dump d0 d0b d1 d1b pbias pcas ncas kimzo_mirror
.ends
