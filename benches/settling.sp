kimzo settling: held current after a full-scale step, against the tracking time of each cell
* written by benches/settling_gen.py; edit the generator, not this deck

.param rst_release=1
.include $ROOT/benches/lib/supply.sp

* clock behind 50 ohm, reset held low through 1 kohm
Vclk clk_src 0 PWL(0n 0 1n {vdd} 50n {vdd} 51n 0 100n 0 101n {vdd} 150n {vdd} 151n 0 200n 0 201n {vdd} 250n {vdd} 251n 0 330n 0 331n {vdd} 380n {vdd} 381n 0 430n 0 431n {vdd} 480n {vdd} 481n 0 530n 0 531n {vdd} 580n {vdd} 581n 0 660n 0 661n {vdd} 710n {vdd} 711n 0 760n 0 761n {vdd} 810n {vdd} 811n 0 860n 0 861n {vdd} 910n {vdd} 911n 0 990n 0 991n {vdd} 1040n {vdd} 1041n 0 1090n 0 1091n {vdd} 1140n {vdd} 1141n 0 1190n 0 1191n {vdd} 1240n {vdd} 1241n 0 1320n 0 1321n {vdd} 1370n {vdd} 1371n 0 1420n 0 1421n {vdd} 1470n {vdd} 1471n 0 1520n 0 1521n {vdd} 1600n {vdd} 1601n 0 1616n 0 1617n {vdd} 1666n {vdd} 1667n 0 1716n 0 1717n {vdd} 1766n {vdd} 1767n 0 1816n 0 1817n {vdd} 1896n {vdd} 1897n 0 1912n 0 1913n {vdd} 1962n {vdd} 1963n 0 2012n 0 2013n {vdd} 2062n {vdd} 2063n 0 2112n 0 2113n {vdd} 2192n {vdd} 2193n 0 2242n 0 2243n {vdd} 2292n {vdd} 2293n 0 2342n 0 2343n {vdd} 2392n {vdd} 2393n 0 2442n 0 2443n {vdd} 2522n {vdd} 2523n 0 2572n 0 2573n {vdd} 2622n {vdd} 2623n 0 2672n 0 2673n {vdd} 2722n {vdd} 2723n 0)
Rclk clk_src clk 50
Vrst rst_src 0 0
Rrst rst_src rst_n 1k

.include $ROOT/benches/lib/channel.sp

* steps between -a and +a
Iin 0 tin PWL(0n -10u 242n -10u 243n 10u 572n 10u 573n -10u 850n -10u 851n 10u 1180n 10u 1181n -10u 1520n -10u 1521n 10u 1816n 10u 1817n -10u 2112n -10u 2113n 10u 2442n 10u 2443n -10u)
Vd1 d1_src 0 {vdd}
Vd0 d0_src 0 {vdd}

.save v(rsk)
.tran 0.5n 2782n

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
