kimzo settling: held current after a full-scale step, against the tracking time of each cell
* written by benches/settling_gen.py; edit the generator, not this deck

.param rst_release=1
.include $ROOT/benches/lib/supply.sp

* clock behind 50 ohm, reset held low through 1 kohm
Vclk clk_src 0 PWL(0n 0 0n 0 1n {vdd} 50n {vdd} 51n 0 100n 0 101n {vdd} 150n {vdd} 151n 0 200n 0 201n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd} 350n {vdd} 351n 0 400n 0 401n {vdd} 450n {vdd} 451n 0 500n 0 501n {vdd} 550n {vdd} 551n 0 600n 0 601n {vdd} 650n {vdd} 651n 0 700n 0 701n {vdd} 750n {vdd} 751n 0 800n 0 801n {vdd} 850n {vdd} 851n 0 900n 0 901n {vdd} 950n {vdd} 951n 0 1000n 0 1001n {vdd} 1050n {vdd} 1051n 0 1100n 0 1101n {vdd} 1150n {vdd} 1151n 0 1200n 0 1201n {vdd} 1250n {vdd} 1251n 0 1300n 0 1301n {vdd} 1350n {vdd} 1351n 0 1400n 0 1401n {vdd} 1450n {vdd} 1451n 0 1500n 0 1501n {vdd} 1550n {vdd} 1551n 0 1600n 0 1601n {vdd} 1650n {vdd} 1651n 0 1700n 0 1701n {vdd} 1750n {vdd} 1751n 0 1800n 0 1801n {vdd} 1850n {vdd} 1851n 0 1900n 0 1901n {vdd} 1950n {vdd} 1951n 0 2000n 0 2001n {vdd} 2050n {vdd} 2051n 0 2100n 0 2101n {vdd} 2150n {vdd} 2151n 0 2200n 0 2201n {vdd} 2250n {vdd} 2251n 0 2300n 0 2301n {vdd} 2350n {vdd} 2351n 0 2400n 0 2401n {vdd} 2450n {vdd} 2451n 0 2500n 0 2501n {vdd} 2550n {vdd} 2551n 0 2600n 0 2601n {vdd} 2650n {vdd} 2651n 0 2700n 0 2701n {vdd} 2750n {vdd} 2751n 0 2800n 0 2801n {vdd} 2850n {vdd} 2851n 0 2900n 0 2901n {vdd} 2950n {vdd} 2951n 0 3000n 0 3001n {vdd} 3050n {vdd} 3051n 0 3100n 0 3101n {vdd} 3150n {vdd} 3151n 0 3200n 0 3201n {vdd} 3250n {vdd} 3251n 0 3300n 0 3301n {vdd} 3350n {vdd} 3351n 0 3400n 0 3401n {vdd} 3450n {vdd} 3451n 0 3500n 0 3501n {vdd} 3550n {vdd} 3551n 0 3600n 0 3601n {vdd} 3650n {vdd} 3651n 0 3700n 0 3701n {vdd} 3750n {vdd} 3751n 0 3800n 0 3801n {vdd} 3850n {vdd} 3851n 0 3862n 0 3863n {vdd} 3912n {vdd} 3913n 0 3962n 0 3963n {vdd} 4012n {vdd} 4013n 0 4062n 0 4063n {vdd} 4112n {vdd} 4113n 0 4162n 0 4163n {vdd} 4212n {vdd} 4213n 0 4262n 0 4263n {vdd} 4312n {vdd} 4313n 0 4328n 0 4329n {vdd} 4378n {vdd} 4379n 0 4428n 0 4429n {vdd} 4478n {vdd} 4479n 0 4528n 0 4529n {vdd} 4578n {vdd} 4579n 0 4628n 0 4629n {vdd} 4678n {vdd} 4679n 0 4728n 0 4729n {vdd} 4778n {vdd} 4779n 0 4798n 0 4799n {vdd} 4848n {vdd} 4849n 0 4898n 0 4899n {vdd} 4948n {vdd} 4949n 0 4998n 0 4999n {vdd} 5048n {vdd} 5049n 0 5098n 0 5099n {vdd} 5148n {vdd} 5149n 0 5198n 0 5199n {vdd} 5248n {vdd} 5249n 0 5273n 0 5274n {vdd} 5323n {vdd} 5324n 0 5373n 0 5374n {vdd} 5423n {vdd} 5424n 0 5473n 0 5474n {vdd} 5523n {vdd} 5524n 0 5573n 0 5574n {vdd} 5623n {vdd} 5624n 0 5673n 0 5674n {vdd} 5723n {vdd} 5724n 0 5753n 0 5754n {vdd} 5803n {vdd} 5804n 0 5853n 0 5854n {vdd} 5903n {vdd} 5904n 0 5953n 0 5954n {vdd} 6003n {vdd} 6004n 0 6053n 0 6054n {vdd} 6103n {vdd} 6104n 0 6153n 0 6154n {vdd} 6203n {vdd} 6204n 0 6241n 0 6242n {vdd} 6291n {vdd} 6292n 0 6341n 0 6342n {vdd} 6391n {vdd} 6392n 0 6441n 0 6442n {vdd} 6491n {vdd} 6492n 0 6541n 0 6542n {vdd} 6591n {vdd} 6592n 0 6641n 0 6642n {vdd} 6691n {vdd} 6692n 0 6740n 0 6741n {vdd} 6790n {vdd} 6791n 0 6840n 0 6841n {vdd} 6890n {vdd} 6891n 0 6940n 0 6941n {vdd} 6990n {vdd} 6991n 0 7040n 0 7041n {vdd} 7090n {vdd} 7091n 0)
Rclk clk_src clk 50
Vrst rst_src 0 0
Rrst rst_src rst_n 1k

.include $ROOT/benches/lib/channel.sp

* steps between -a and +a
Iin 0 tin PWL(0n -10u 342n -10u 343n 10u 838n 10u 839n -10u 1334n -10u 1335n 10u 1830n 10u 1831n -10u 2325n -10u 2326n 10u 2820n 10u 2821n -10u 3314n -10u 3315n 10u 3800n 10u 3801n -10u 4262n -10u 4263n 10u 4728n 10u 4729n -10u 5198n -10u 5199n 10u 5673n 10u 5674n -10u 6153n -10u 6154n 10u 6641n 10u 6642n -10u)
Vd1 d1_src 0 {vdd}
Vd0 d0_src 0 {vdd}

.tran 0.5n 7200n

.control
run
.include $ROOT/benches/lib/channel_probe.sp
let iin = @iin[current]

set wr_singlescale
set wr_vecnames
wrdata settling.dat ph1 ph2 iin ixo ibo vdd
.endc
.end
