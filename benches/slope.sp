kimzo slope: xo + bo against the held input for each slope code

.param period=100n clk_delay=0 rst_release=1
.include $ROOT/benches/lib/supply.sp
.include $ROOT/benches/lib/clock.sp
.include $ROOT/benches/lib/channel.sp

* four codes, each at +0.6 a, zero and -0.6 a for four periods
Iin 0 tin PWL(0 0 300n 0 301n 6u 700n 6u 701n 0 1100n 0 1101n -6u 1500n -6u 1501n 6u 1900n 6u 1901n 0 2300n 0 2301n -6u 2700n -6u 2701n 6u 3100n 6u 3101n 0 3500n 0 3501n -6u 3900n -6u 3901n 6u 4300n 6u 4301n 0 4700n 0 4701n -6u)
Vd1 d1_src 0 PWL(0 0 2700n 0 2701n {vdd})
Vd0 d0_src 0 PWL(0 0 1500n 0 1501n {vdd} 2700n {vdd} 2701n 0 3900n 0 3901n {vdd})

.tran 0.5n 5100n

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
