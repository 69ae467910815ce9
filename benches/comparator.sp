kimzo comparator: decision thresholds from two-way ramps, and large inputs against small ones

.param period=100n clk_delay=0 rst_release=150n
.include $ROOT/benches/lib/supply.sp
.include $ROOT/benches/lib/clock.sp
.include $ROOT/benches/lib/sense_fixture.sp

* held input x
* Each value is set 25 ns into ph1, taken by cell 2 in that ph2 and decided in the next ph1.
* The ramps sit 1% of a high, since cell 2 delivers about 2% of a less than it is given at ss.
* decided in periods 2 to 12: up from -4% to +6% of a in 1% steps
* periods 13 to 22: down from +5.5% to -3.5%, half a step off the up ramp
* periods 23 to 26: +120%, -4%, -120% and +4% of a
Iin tin 0 PWL(
+ 0 -0.4u 225n -0.4u 226n -0.3u 325n -0.3u 326n -0.2u 425n -0.2u 426n -0.1u 525n -0.1u 526n 0
+ 625n 0 626n 0.1u 725n 0.1u 726n 0.2u 825n 0.2u 826n 0.3u 925n 0.3u 926n 0.4u 1025n 0.4u
+ 1026n 0.5u 1125n 0.5u 1126n 0.6u 1225n 0.6u 1226n 0.55u 1325n 0.55u 1326n 0.45u 1425n 0.45u
+ 1426n 0.35u 1525n 0.35u 1526n 0.25u 1625n 0.25u 1626n 0.15u 1725n 0.15u 1726n 0.05u
+ 1825n 0.05u 1826n -0.05u 1925n -0.05u 1926n -0.15u 2025n -0.15u 2026n -0.25u 2125n -0.25u
+ 2126n -0.35u 2225n -0.35u 2226n 12u 2325n 12u 2326n -0.4u 2425n -0.4u 2426n -12u 2525n -12u
+ 2526n 0.4u)

.tran 0.5n 2660n
.save @m.xcomp.xmins.msky130_fd_pr__nfet_01v8[id] @m.xcomp.xminr.msky130_fd_pr__nfet_01v8[id]
.save v(xcomp.amp_sense) v(xcomp.amp_ref)

.control
run

* preamp operating point late in the first ph2, with sense on vref
let preamp = (@m.xcomp.xmins.msky130_fd_pr__nfet_01v8[id] + @m.xcomp.xminr.msky130_fd_pr__nfet_01v8[id]) / 2
let preamp_drop = v(vdd) - (v(xcomp.amp_sense) + v(xcomp.amp_ref)) / 2
meas tran preamp_a avg preamp from=80n to=95n
meas tran preamp_drop_v avg preamp_drop from=80n to=95n

* held input, signed from the voltage across each route
let sg_xs = v(xo) - v(sense)
let sg_xi = v(xo) - v(xin)
let sg_xd = v(xo) - v(dump)
let ixo = (@m.xsteer.xmxsn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsteer.xmxsp.msky130_fd_pr__pfet_01v8[id]) * sg_xs / (abs(sg_xs) + 1e-7) + (@m.xsteer.xmxin.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsteer.xmxip.msky130_fd_pr__pfet_01v8[id]) * sg_xi / (abs(sg_xi) + 1e-7) + (@m.xsteer.xmxdn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsteer.xmxdp.msky130_fd_pr__pfet_01v8[id]) * sg_xd / (abs(sg_xd) + 1e-7)
let ph1 = v(ph1)
let dout = v(dout)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata comparator.dat ph1 ixo dout vdd
.endc
.end
