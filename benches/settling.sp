kimzo settling: held current after a full-scale step, against the tracking time of each cell
* written by benches/settling_gen.py; edit the generator, not this deck

.param rst_release=1
.include $ROOT/benches/lib/supply.sp

* clock behind 50 ohm, reset held low through 1 kohm
Vclk clk_src 0 PWL(0n 0 1n {vdd} 50n {vdd} 51n 0 100n 0 101n {vdd} 150n {vdd} 151n 0 200n 0 201n {vdd} 250n {vdd} 251n 0 330n 0 331n {vdd} 380n {vdd} 381n 0 430n 0 431n {vdd} 480n {vdd} 481n 0 530n 0 531n {vdd} 580n {vdd} 581n 0 660n 0 661n {vdd} 710n {vdd} 711n 0 760n 0 761n {vdd} 810n {vdd} 811n 0 860n 0 861n {vdd} 910n {vdd} 911n 0 990n 0 991n {vdd} 1040n {vdd} 1041n 0 1090n 0 1091n {vdd} 1140n {vdd} 1141n 0 1190n 0 1191n {vdd} 1240n {vdd} 1241n 0 1320n 0 1321n {vdd} 1370n {vdd} 1371n 0 1420n 0 1421n {vdd} 1470n {vdd} 1471n 0 1520n 0 1521n {vdd} 1600n {vdd} 1601n 0 1610n 0 1611n {vdd} 1660n {vdd} 1661n 0 1710n 0 1711n {vdd} 1760n {vdd} 1761n 0 1810n 0 1811n {vdd} 1890n {vdd} 1891n 0 1905n 0 1906n {vdd} 1955n {vdd} 1956n 0 2005n 0 2006n {vdd} 2055n {vdd} 2056n 0 2105n 0 2106n {vdd} 2185n {vdd} 2186n 0 2209n 0 2210n {vdd} 2259n {vdd} 2260n 0 2309n 0 2310n {vdd} 2359n {vdd} 2360n 0 2409n 0 2410n {vdd} 2489n {vdd} 2490n 0 2539n 0 2540n {vdd} 2589n {vdd} 2590n 0 2639n 0 2640n {vdd} 2689n {vdd} 2690n 0)
Rclk clk_src clk 50
Vrst rst_src 0 0
Rrst rst_src rst_n 1k

.include $ROOT/benches/lib/channel.sp

* steps between -a and +a
Iin 0 tin PWL(0n -10u 243n -10u 244n 10u 569n 10u 570n -10u 893n -10u 894n 10u 1180n 10u 1181n -10u 1520n -10u 1521n 10u 1810n 10u 1811n -10u 2105n -10u 2106n 10u 2409n 10u 2410n -10u)
Vd1 d1_src 0 {vdd}
Vd0 d0_src 0 {vdd}

* A held current is the difference of two branch currents near 40 uA, and at the default
* reltol their tolerance reads as 0.5 to 1% of A from one cycle to the next.
.option reltol=1e-4

.save v(rsk)
.tran 0.5n 2749n

.control
run
.include $ROOT/benches/lib/channel_probe.sp
let iin = @iin[current]
let rsk = v(rsk)

set wr_singlescale
set wr_vecnames
wrdata settling.dat ph1 ph2 rsk iin ixo ibo vdd
.endc
.end
