kimzo clkgen: phase widths, non-overlap gaps and reset gating

vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 100

iref vdd iref_src 10u
rref_src iref_src 0 20meg
rref iref_src iref 100
xbias vdd 0 iref pbias pcas ncas vddh kimzo_bias
xdut vdd vddh 0 clk rst_n iref ph1 ph1b ph2 ph2b ph1s ph1sb trk trkb rsk rskb kimzo_clkgen

* switch loads of three channels
cph1 ph1 0 60f
cph1b ph1b 0 60f
cph2 ph2 0 60f
cph2b ph2b 0 60f
cph1s ph1s 0 40f
cph1sb ph1sb 0 40f
ctrk trk 0 40f
ctrkb trkb 0 40f
crsk rsk 0 40f
crskb rskb 0 40f

.save v(clk) v(vdd) i(vdd) v(ph1) v(ph1b) v(ph2) v(ph2b) v(ph1s) v(ph1sb) v(trk) v(trkb) v(rsk) v(rskb) v(xdut.run)
.tran 0.05n 800n

.control
run
meas tran supply avg v(vdd) from=100n to=800n
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

* phase widths and gaps, period 6 while running
meas tran ph1_up when v(ph1)=$&half rise=1 td=600n
meas tran ph1_down when v(ph1)=$&half fall=1 td=600n
meas tran ph1b_down when v(ph1b)=$&half fall=1 td=600n
meas tran ph1b_up when v(ph1b)=$&half rise=1 td=600n
meas tran ph2_up when v(ph2)=$&half rise=1 td=650n
meas tran ph2_down when v(ph2)=$&half fall=1 td=650n
meas tran ph2b_down when v(ph2b)=$&half fall=1 td=650n
meas tran ph2b_up when v(ph2b)=$&half rise=1 td=650n
meas tran ph1_next when v(ph1)=$&half rise=1 td=700n
meas tran ph1b_next when v(ph1b)=$&half fall=1 td=700n
* a pair is off only once both lines have crossed, so take the later end and the earlier start
let ph1_end = (ph1_down + ph1b_up + abs(ph1_down - ph1b_up)) / 2
let ph2_start = (ph2_up + ph2b_down - abs(ph2_up - ph2b_down)) / 2
let ph2_end = (ph2_down + ph2b_up + abs(ph2_down - ph2b_up)) / 2
let ph1_start = (ph1_next + ph1b_next - abs(ph1_next - ph1b_next)) / 2
let gap12_ns = (ph2_start - ph1_end) * 1e9
let gap21_ns = (ph1_start - ph2_end) * 1e9
let ph1_ns = (ph1_down - ph1_up) * 1e9
let ph2_ns = (ph2_down - ph2_up) * 1e9

* sense window and tracking
meas tran ph1s_up when v(ph1s)=$&half rise=1 td=600n
meas tran ph1s_down when v(ph1s)=$&half fall=1 td=600n
meas tran trk_up when v(trk)=$&half rise=1 td=600n
meas tran trk_down when v(trk)=$&half fall=1 td=600n
let ph1s_ns = (ph1s_down - ph1s_up) * 1e9
let ph1s_end_ns = (ph1s_down - ph1_up) * 1e9
let sense_gap_ns = (trk_up - ph1s_down) * 1e9
let trk_ns = (trk_down - trk_up) * 1e9

* reset tracking in period 1
meas tran rsk_up when v(rsk)=$&half rise=1 td=100n
meas tran rsk_down when v(rsk)=$&half fall=1 td=100n
let rsk_ns = (rsk_down - rsk_up) * 1e9
meas tran trk_in_reset max v(trk) from=0 to=450n
meas tran rsk_in_run max v(rsk) from=500n to=800n
let mode_errors = (trk_in_reset gt half) + (rsk_in_run gt half)

* run must rise at the start of ph2
meas tran ph2_after_reset when v(ph2)=$&half rise=1 td=450n
meas tran run_up when v(xdut.run)=$&half rise=1
meas tran ph1_at_run find v(ph1) when v(xdut.run)=$&half rise=1
let run_lag_ns = (run_up - ph2_after_reset) * 1e9
let run_ok = (run_lag_ns gt -1) * (run_lag_ns lt 5) * (ph1_at_run lt low)

* pair skew at vdd/2
meas tran ph1s_b_down when v(ph1sb)=$&half fall=1 td=600n
meas tran trk_b_down when v(trkb)=$&half fall=1 td=600n
let skew_ps = 0
foreach skew ph1_up-ph1b_down ph1_down-ph1b_up ph2_up-ph2b_down ph2_down-ph2b_up ph1s_up-ph1s_b_down trk_up-trk_b_down
  let pair_skew = abs($skew) * 1e12
  let skew_ps = (skew_ps + pair_skew + abs(skew_ps - pair_skew)) / 2
end

* 10 to 90 percent edges
let edge_ns = 0
foreach line ph1 ph1b ph2 ph2b ph1s ph1sb trk trkb
  meas tran edge_r trig v($line) val=$&low rise=1 td=600n targ v($line) val=$&high rise=1 td=600n
  meas tran edge_f trig v($line) val=$&high fall=1 td=600n targ v($line) val=$&low fall=1 td=600n
  let edge = (edge_r + edge_f + abs(edge_r - edge_f)) / 2
  let edge_ns = (edge_ns + edge + abs(edge_ns - edge)) / 2
end
foreach line rsk rskb
  meas tran edge_r trig v($line) val=$&low rise=1 td=100n targ v($line) val=$&high rise=1 td=100n
  meas tran edge_f trig v($line) val=$&high fall=1 td=100n targ v($line) val=$&low fall=1 td=100n
  let edge = (edge_r + edge_f + abs(edge_r - edge_f)) / 2
  let edge_ns = (edge_ns + edge + abs(edge_ns - edge)) / 2
end

meas tran supply_current avg i(vdd) from=500n to=800n
let supply_ua = -supply_current * 1e6

echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "ph1_ns = $&ph1_ns"
echo "ph2_ns = $&ph2_ns"
echo "ph1s_ns = $&ph1s_ns"
echo "ph1s_end_ns = $&ph1s_end_ns"
echo "sense_gap_ns = $&sense_gap_ns"
echo "trk_ns = $&trk_ns"
echo "rsk_ns = $&rsk_ns"
echo "mode_errors = $&mode_errors"
echo "run_lag_ns = $&run_lag_ns"
echo "run_ok = $&run_ok"
echo "skew_ps = $&skew_ps"
let edge_ns = edge_ns * 1e9
echo "edge_ns = $&edge_ns"
echo "supply_ua = $&supply_ua"
.endc

.end
