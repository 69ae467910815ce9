kimzo memory cell noise: stored current while tracking, alone and in the channel's two phases

.param a=10u

* supply and bias
Vsupply vdd 0 {vdd}
Iref vdd iref 10u
Xbias vdd 0 iref pbias pcas ncas vddh kimzo_bias

* a cell tracking an ideal source on d
.subckt noise_alone vdd pbias pcas ncas d
Von on 0 {vdd}
Voff off 0 0
Xcell vdd vddh 0 d g on off pbias pcas ncas kimzo_memcell
.ends

* ph2: cell 1 holds j + x and cell 2 copies it through the copy switch
* Cell 1's gate follows a tracking replica through 1 GH, which is a short at dc and open across
* the analysis, so the replica's noise stays out and cell 1 is held as after its switch opened.
.subckt noise_copy vdd pbias pcas ncas dreplica xo
Von on 0 {vdd}
Voff off 0 0
Xreplica vdd vddh 0 dreplica greplica on off pbias pcas ncas kimzo_memcell
Ehold ghold 0 greplica 0 1
Lhold ghold g1 1g
Xcell1 vdd vddh 0 xin g1 off on pbias pcas ncas kimzo_memcell
XMTN xin on xo 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP xin off xo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcell2 vdd vddh 0 xo g2 on off pbias pcas ncas kimzo_memcell
Xmirror vdd 0 g2 level level off on off on pbias pcas ncas kimzo_mirror
Elevel level 0 dreplica 0 1
.ends

* ph1 after the sense window: cell 1 tracks xo, bo and the steering current
* Cell 2 holds j + held through the same replica hold. The slope code is 3, so every mirror
* unit's noise reaches xin.
.subckt noise_route vdd pbias pcas nbias ncas dreplica xin s sb
Von on 0 {vdd}
Voff off 0 0
Xreplica vdd vddh 0 dreplica greplica on off pbias pcas ncas kimzo_memcell
Ehold ghold 0 greplica 0 1
Lhold ghold g2 1g
Xcell1 vdd vddh 0 xin g1 on off pbias pcas ncas kimzo_memcell
XMTN xin off xo 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP xin on xo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcell2 vdd vddh 0 xo g2 off on pbias pcas ncas kimzo_memcell
Xmirror vdd 0 g2 bo dump on off on off pbias pcas ncas kimzo_mirror
Esense sense 0 dreplica 0 1
Xsteer vdd 0 xo bo xin dump sense s sb off on on off off on 0 0 0 0 pbias pcas nbias ncas kimzo_steer
.ends

* alone, tracking 0, +a and -a
Ialone_zero 0 dalone_zero dc 0 ac 1
Ialone_plus 0 dalone_plus dc {a} ac 1
Ialone_minus 0 dalone_minus dc {-a} ac 1
Xalone_zero vdd pbias pcas ncas dalone_zero noise_alone
Xalone_plus vdd pbias pcas ncas dalone_plus noise_alone
Xalone_minus vdd pbias pcas ncas dalone_minus noise_alone

* copy, cell 1 holding 0, +a and -a
Ireplica_copy_zero 0 rcopy_zero dc 0
Ireplica_copy_plus 0 rcopy_plus dc {a}
Ireplica_copy_minus 0 rcopy_minus dc {-a}
Icopy_zero 0 xo_zero dc 0 ac 1
Icopy_plus 0 xo_plus dc 0 ac 1
Icopy_minus 0 xo_minus dc 0 ac 1
Xcopy_zero vdd pbias pcas ncas rcopy_zero xo_zero noise_copy
Xcopy_plus vdd pbias pcas ncas rcopy_plus xo_plus noise_copy
Xcopy_minus vdd pbias pcas ncas rcopy_minus xo_minus noise_copy

* route, cell 1 tracking near 0, +a and -a
* xin takes -1.8 held, plus a for decision 0 or minus a for decision 1
Ireplica_route_zero 0 rroute_zero dc {a/1.8}
Ireplica_route_plus 0 rroute_plus dc 0.5u
Ireplica_route_minus 0 rroute_minus dc -0.5u
Vdecision_zero s_zero 0 0
Vdecision_plus s_plus 0 0
Vdecision_minus s_minus 0 {vdd}
Vdecision_bar_zero sb_zero 0 {vdd}
Vdecision_bar_plus sb_plus 0 {vdd}
Vdecision_bar_minus sb_minus 0 0
Iroute_zero 0 xin_zero dc 0 ac 1
Iroute_plus 0 xin_plus dc 0 ac 1
Iroute_minus 0 xin_minus dc 0 ac 1
Xroute_zero vdd pbias pcas iref ncas rroute_zero xin_zero s_zero sb_zero noise_route
Xroute_plus vdd pbias pcas iref ncas rroute_plus xin_plus s_plus sb_plus noise_route
Xroute_minus vdd pbias pcas iref ncas rroute_minus xin_minus s_minus sb_minus noise_route

* ngspice runs .noise only with the Sparse 1.3 solver, so KLU is kept off
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* tracked current of each tracking cell, the memory units less the bias units
let tracked = 5 * (@m.xalone_zero.xcell.xmm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xalone_zero.xcell.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
echo "alone_zero_tracked_a = $&tracked"
let tracked = 5 * (@m.xalone_plus.xcell.xmm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xalone_plus.xcell.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
echo "alone_plus_tracked_a = $&tracked"
let tracked = 5 * (@m.xalone_minus.xcell.xmm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xalone_minus.xcell.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
echo "alone_minus_tracked_a = $&tracked"
let tracked = 5 * (@m.xcopy_zero.xcell2.xmm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcopy_zero.xcell2.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
echo "copy_zero_tracked_a = $&tracked"
let tracked = 5 * (@m.xcopy_plus.xcell2.xmm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcopy_plus.xcell2.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
echo "copy_plus_tracked_a = $&tracked"
let tracked = 5 * (@m.xcopy_minus.xcell2.xmm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcopy_minus.xcell2.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
echo "copy_minus_tracked_a = $&tracked"
let tracked = 5 * (@m.xroute_zero.xcell1.xmm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xroute_zero.xcell1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
echo "route_zero_tracked_a = $&tracked"
let tracked = 5 * (@m.xroute_plus.xcell1.xmm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xroute_plus.xcell1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
echo "route_plus_tracked_a = $&tracked"
let tracked = 5 * (@m.xroute_minus.xcell1.xmm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xroute_minus.xcell1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
echo "route_minus_tracked_a = $&tracked"

* stored gate of each tracking cell against its probe
noise v(xalone_zero.g) ialone_zero dec 20 1k 100g
setplot previous
wrdata alone_zero.dat inoise_spectrum onoise_spectrum
noise v(xalone_plus.g) ialone_plus dec 20 1k 100g
setplot previous
wrdata alone_plus.dat inoise_spectrum onoise_spectrum
noise v(xalone_minus.g) ialone_minus dec 20 1k 100g
setplot previous
wrdata alone_minus.dat inoise_spectrum onoise_spectrum
noise v(xcopy_zero.g2) icopy_zero dec 20 1k 100g
setplot previous
wrdata copy_zero.dat inoise_spectrum onoise_spectrum
noise v(xcopy_plus.g2) icopy_plus dec 20 1k 100g
setplot previous
wrdata copy_plus.dat inoise_spectrum onoise_spectrum
noise v(xcopy_minus.g2) icopy_minus dec 20 1k 100g
setplot previous
wrdata copy_minus.dat inoise_spectrum onoise_spectrum
noise v(xroute_zero.g1) iroute_zero dec 20 1k 100g
setplot previous
wrdata route_zero.dat inoise_spectrum onoise_spectrum
noise v(xroute_plus.g1) iroute_plus dec 20 1k 100g
setplot previous
wrdata route_plus.dat inoise_spectrum onoise_spectrum
noise v(xroute_minus.g1) iroute_minus dec 20 1k 100g
setplot previous
wrdata route_minus.dat inoise_spectrum onoise_spectrum
.endc
.end
