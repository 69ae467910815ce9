* the running phases of kimzo_clkgen from ideal sources, for a bench that holds one channel's parts
* Each line's half-supply crossings are those of the clkgen bench at ff 1.98 V 85 C, relative to
* the clock's edges, with its 20% to 80% edges of 0.1 ns taken as 0.17 ns ramps. That corner gives
* the shortest sense window (7.1 ns, against 8.4 ns at tt and 12.3 ns at ss -40 C) and the
* shortest gaps (2.26 ns), so charge that lands on the sense node is divided by the least
* integration time. The clock's rising edge is at 0.5 ns and its falling edge at
* period/2 + 0.5 ns.
.param edge=0.17n

* name, rising and falling crossing of a line that is high inside its period
.subckt kimzo_phase_high line vss rise=1n fall=2n period=100n vdd=1.8
Vline line vss PULSE(0 {vdd} {rise-edge/2} {edge} {edge} {fall-rise-edge} {period})
.ends
* a line that is low inside its period, from its falling and rising crossing
.subckt kimzo_phase_low line vss fall=1n rise=2n period=100n vdd=1.8
Vline line vss PULSE({vdd} 0 {fall-edge/2} {edge} {edge} {rise-fall-edge} {period})
.ends
* the same two shapes high at a rail's level, as the clkgen's phase lines on vddh
.subckt kimzo_phase_high_rail line vss rail rise=1n fall=2n period=100n
Vshape shape vss PULSE(0 1 {rise-edge/2} {edge} {edge} {fall-rise-edge} {period})
Bline line vss V = v(shape, vss) * v(rail, vss)
.ends
.subckt kimzo_phase_low_rail line vss rail fall=1n rise=2n period=100n
Vshape shape vss PULSE(1 0 {fall-edge/2} {edge} {edge} {rise-fall-edge} {period})
Bline line vss V = v(shape, vss) * v(rail, vss)
.ends

Xph1 ph1 0 vddh kimzo_phase_high_rail rise=3.207n fall={period/2+0.928n} period={period}
Xph1b ph1b 0 vddh kimzo_phase_low_rail fall=3.226n rise={period/2+0.890n} period={period}
* ph2 is high across the period boundary
Xph2b ph2b 0 vddh kimzo_phase_low_rail fall={period/2+3.206n} rise={period+0.908n} period={period}
Xph2 ph2 0 vddh kimzo_phase_high_rail rise={period/2+3.192n} fall={period+0.941n} period={period}
Xph1s ph1s 0 kimzo_phase_high rise=1.001n fall=8.081n period={period} vdd={vdd}
Xph1sb ph1sb 0 kimzo_phase_low fall=1.030n rise=8.027n period={period} vdd={vdd}
