kimzo slope: xo + bo against the held input for each slope code

.param period=100n clk_delay=0 rst_release=1
.include $ROOT/benches/lib/supply.sp
.include $ROOT/benches/lib/clock.sp
.include $ROOT/benches/lib/channel.sp

* four codes, each at +0.6 a, zero and -0.6 a for three periods
Iin 0 tin PWL(0 0 300n 0 301n 6u 600n 6u 601n 0 900n 0 901n -6u 1200n -6u 1201n 6u 1500n 6u 1501n 0 1800n 0 1801n -6u 2100n -6u 2101n 6u 2400n 6u 2401n 0 2700n 0 2701n -6u 3000n -6u 3001n 6u 3300n 6u 3301n 0 3600n 0 3601n -6u)
Vd1 d1_src 0 PWL(0 0 2100n 0 2101n {vdd})
Vd0 d0_src 0 PWL(0 0 1200n 0 1201n {vdd} 2100n {vdd} 2101n 0 3000n 0 3001n {vdd})

.tran 0.5n 3900n

.control
run
.include $ROOT/benches/lib/channel_probe.sp
let iin = @iin[current]
let d1 = v(d1)
let d0 = v(d0)

set wr_singlescale
set wr_vecnames
wrdata slope.dat ph1 iin ixo ibo d1 d0 vdd
.endc
.end
