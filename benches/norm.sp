kimzo norm: registered slope code for the eight bit patterns and the test force

vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 250n 0 251n {vdd})
rrst rst_source rst_n 100

* bits 111 in reset, then the eight patterns in counting order, then a mixed tail while forced
vdout1 dout1_source 0 pwl(0n {vdd} 317n {vdd} 318n 0 417n 0 418n {vdd} 517n {vdd}
+ 518n 0 617n 0 618n {vdd} 717n {vdd} 718n 0 817n 0
+ 818n {vdd} 917n {vdd} 918n 0 1017n 0 1018n {vdd} 1217n {vdd}
+ 1218n 0 1417n 0 1418n {vdd} 1617n {vdd} 1618n 0)
rdout1 dout1_source dout1 1k
vdout2 dout2_source 0 pwl(0n {vdd} 317n {vdd} 318n 0 517n 0 518n {vdd} 717n {vdd}
+ 718n 0 917n 0 918n {vdd} 1117n {vdd} 1118n 0 1217n 0
+ 1218n {vdd} 1417n {vdd} 1418n 0 1517n 0 1518n {vdd} 1617n {vdd}
+ 1618n 0)
rdout2 dout2_source dout2 1k
vdout3 dout3_source 0 pwl(0n {vdd} 317n {vdd} 318n 0 717n 0 718n {vdd} 1217n {vdd}
+ 1218n 0 1317n 0 1318n {vdd} 1417n {vdd} 1418n 0 1617n 0
+ 1618n {vdd} 1717n {vdd} 1718n 0)
rdout3 dout3_source dout3 1k

* force codes 00, 11, 01, 10 in periods 12 to 15, changed 2 ns into ph1
vforce_en force_en_source 0 pwl(0n 0 1212n 0 1213n {vdd} 1612n {vdd} 1613n 0)
rforce_en force_en_source d_force_en 1k
vforce1 force1_source 0 pwl(0n {vdd} 1212n {vdd} 1213n 0 1312n 0 1313n {vdd} 1412n {vdd}
+ 1413n 0 1512n 0 1513n {vdd})
rforce1 force1_source d_force1 1k
vforce0 force0_source 0 pwl(0n {vdd} 1212n {vdd} 1213n 0 1312n 0 1313n {vdd} 1512n {vdd}
+ 1513n 0 1612n 0 1613n {vdd})
rforce0 force0_source d_force0 1k

xdut vdd 0 clk rst_n dout1 dout2 dout3 d_force_en d_force1 d_force0 d1 d1b d0 d0b kimzo_norm

* steering switches of three slope mirrors
cd1 d1 0 50f
cd1b d1b 0 50f
cd0 d0 0 50f
cd0b d0b 0 50f

.save v(vdd) i(vdd) v(clk) v(d_force1) v(d1) v(d1b) v(d0) v(d0b)
.tran 0.5n 1780n

.control
run
meas tran supply avg v(vdd) from=0 to=1780n
let half = supply / 2

* expected code in each period, sampled 45 ns after the rising edge, just before the registers take
* the next one on the falling edge
* periods 0 to 2 are in reset with bits 111 present
let period = 0
let errors = 0
let reset_errors = 0
foreach code 0 0 0 3 0 1 0 2 1 3 2 3 0 3 1 2 2 1
  let sample = 55e-9 + period * 100e-9
  meas tran level1 find v(d1) at=$&sample
  meas tran level1b find v(d1b) at=$&sample
  meas tran level0 find v(d0) at=$&sample
  meas tran level0b find v(d0b) at=$&sample
  let bit1 = level1 gt half
  let bit0 = level0 gt half
  let want1 = $code gt 1.5
  let want0 = $code - 2 * want1
  let wrong = (bit1 ne want1) or (bit0 ne want0) or ((level1b gt half) eq bit1) or ((level0b gt half) eq bit0)
  let errors = errors + wrong
  let reset_errors = reset_errors + wrong * (period lt 2.5)
  let period = period + 1
end

* the code must hold from before the rising edge to the end of ph1, while cell 2 holds
* periods 3 to 11 run unforced after reset
let ph1_changes = 0
let period = 3
while period lt 11.5
  let before = 5e-9 + period * 100e-9
  let after = 55e-9 + period * 100e-9
  meas tran early1 find v(d1) at=$&before
  meas tran late1 find v(d1) at=$&after
  meas tran early0 find v(d0) at=$&before
  meas tran late0 find v(d0) at=$&after
  let ph1_changes = ph1_changes + (((early1 gt half) ne (late1 gt half)) or ((early0 gt half) ne (late0 gt half)))
  let period = period + 1
end

* register and force paths into d1
meas tran clk_to_d trig v(clk) val=$&half fall=1 td=200n targ v(d1) val=$&half rise=1 td=200n
meas tran force_to_d trig v(d_force1) val=$&half rise=1 td=1300n targ v(d1) val=$&half rise=1 td=1300n
let clk_to_d_ns = clk_to_d * 1e9
let force_to_d_ns = force_to_d * 1e9

meas tran supply_current avg i(vdd) from=300n to=1100n
let supply_ua = -supply_current * 1e6

echo "errors = $&errors"
echo "reset_errors = $&reset_errors"
echo "ph1_changes = $&ph1_changes"
echo "clk_to_d_ns = $&clk_to_d_ns"
echo "force_to_d_ns = $&force_to_d_ns"
echo "supply_ua = $&supply_ua"
.endc

.end
