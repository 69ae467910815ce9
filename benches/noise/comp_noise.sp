kimzo comparator noise: preamp input noise and the sense node's current noise in the sense window

* supply and bias
Vsupply vdd 0 {vdd}
Iref vdd iref 10u
Xbias vdd 0 iref pbias pcas ncas vddh kimzo_bias

* phases inside the sense window
* the reset has opened and the latch is held in precharge until the strobe
Vph1s ph1s 0 {vdd}
Vph1sb ph1sb 0 0
Vtrk trk 0 0
Vtrkb trkb 0 {vdd}
Vrsk rsk 0 0
Vrskb rskb 0 {vdd}
Vph2 ph2 0 0
Vph2b ph2b 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

* cell 2 holds j, so xo carries no current at the decision threshold
* its gate follows a tracking replica through 1 GH, a short at dc and open across the analysis
Xreplica vdd vddh 0 dreplica greplica on off pbias pcas ncas kimzo_memcell
Ireplica 0 dreplica dc 0
Ehold ghold 0 greplica 0 1
Lhold ghold g2 1g
Xcell2 vdd vddh 0 xo g2 ph2 ph2b pbias pcas ncas kimzo_memcell
XMcpn xin ph2 xo 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcpp xin ph2b xo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Exin xin 0 dreplica 0 1
Cwxo xo 0 5f

* routes and comparator, as in a channel
Xsteer vdd 0 xo bo xin dump sense s sb ph1s ph1sb trk trkb rsk rskb 0 0 0 0 pbias pcas iref ncas kimzo_steer
Xcomp vdd 0 sense ph1s ph1sb pbias pcas iref ncas s sb kimzo_comp
Xout s 0 0 vdd vdd dout sky130_fd_sc_hd__buf_2
Xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_2

* sense node drive
* Vsense is set to vref before the analyses. Lsense is a short for the preamp's input noise and
* 1 GH for the current noise, which leaves the node floating as in the window.
Vsense drive 0 dc 0.65 ac 1
Lsense drive sense 1f
Iprobe 0 sense dc 0 ac 1

* ngspice runs .noise only with the Sparse 1.3 solver, so KLU is kept off
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let reference = v(xcomp.vref)
alter vsense dc = reference
op
echo "vref_v = $&v(xcomp.vref)"
echo "sense_v = $&v(sense)"
echo "strobe_v = $&v(xcomp.strobe)"
echo "reset_v = $&v(xcomp.rst)"
echo "reset_bar_v = $&v(xcomp.rstb)"
echo "preamp_sense_v = $&v(xcomp.amp_sense)"
echo "preamp_reference_v = $&v(xcomp.amp_ref)"

* sense node capacitance from the drive's current
ac lin 1 10meg 10meg
let capacitance = -imag(i(vsense)) / (2 * pi * frequency)
echo "sense_capacitance_f = $&capacitance"

* preamp noise referred to the sense node
noise v(xcomp.amp_sense, xcomp.amp_ref) vsense dec 20 1k 100g
setplot previous
wrdata comp_preamp.dat inoise_spectrum onoise_spectrum

* current noise into the floating sense node
alter lsense = 1g
noise v(sense) iprobe dec 20 1k 100g
setplot previous
wrdata comp_sense.dat inoise_spectrum onoise_spectrum
.endc
.end
