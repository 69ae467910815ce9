kimzo comparator: decision thresholds from two-way ramps, and large inputs against small ones

.param period=100n
.include $ROOT/benches/lib/supply.sp
.include $ROOT/benches/lib/sense_fixture.sp

* held input x
* Each value is set 25 ns into ph1, taken by cell 2 in that ph2 and decided in the next ph1.
* The ramps reach further up than down, since at ss cell 2 delivers 2% to 4.4% of a less than it
* is given.
* decided in periods 2 to 13: up from -3% to +8% of a in 1% steps
* periods 14 to 24: down from +7.5% to -2.5%, half a step off the up ramp
* periods 25 to 28: +120%, -6%, -120% and +6% of a
Iin tin 0 PWL(
+ 0 -0.3u 225n -0.3u 226n -0.2u 325n -0.2u 326n -0.1u 425n -0.1u 426n 0 525n 0 526n 0.1u
+ 625n 0.1u 626n 0.2u 725n 0.2u 726n 0.3u 825n 0.3u 826n 0.4u 925n 0.4u 926n 0.5u 1025n 0.5u
+ 1026n 0.6u 1125n 0.6u 1126n 0.7u 1225n 0.7u 1226n 0.8u 1325n 0.8u 1326n 0.75u 1425n 0.75u
+ 1426n 0.65u 1525n 0.65u 1526n 0.55u 1625n 0.55u 1626n 0.45u 1725n 0.45u 1726n 0.35u
+ 1825n 0.35u 1826n 0.25u 1925n 0.25u 1926n 0.15u 2025n 0.15u 2026n 0.05u 2125n 0.05u
+ 2126n -0.05u 2225n -0.05u 2226n -0.15u 2325n -0.15u 2326n -0.25u 2425n -0.25u 2426n 12u
+ 2525n 12u 2526n -0.6u 2625n -0.6u 2626n -12u 2725n -12u 2726n 0.6u)

.tran 0.5n 2860n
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
