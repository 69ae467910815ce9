kimzo comparator: held input at which the decision flips, from a slow ramp through zero

.param period=100n clk_delay=0 rst_release=1
.include $ROOT/benches/lib/supply.sp
.include $ROOT/benches/lib/clock.sp
.include $ROOT/benches/lib/channel.sp

* -10% to +10% of a over 40 periods, 0.5% of a a period
Iin 0 tin PWL(0 -1u 400n -1u 4400n 1u)
Vd1 d1_src 0 0
Vd0 d0_src 0 0

.tran 0.5n 4500n

.control
run
.include $ROOT/benches/lib/channel_probe.sp
let dout = v(dout)

set wr_singlescale
set wr_vecnames
wrdata comparator.dat ph1 ixo dout vdd
.endc
.end
