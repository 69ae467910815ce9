kimzo supply_step: held current across 100 mV supply steps with 1 ns edges, slope code 3

* each step goes away from the corner's supply and back, inside 1.62 V to 1.98 V
* steps land in ph1 (cell 2 holds) and early and late in ph2 (cell 1 holds)
.param dv1 = {vdd > 1.9 ? -0.1 : 0.1}
.param dv2 = {vdd > 1.7 && vdd < 1.9 ? -0.1 : dv1}
Vsupply vsupply 0 PWL(0 {vdd} 525n {vdd} 526n {vdd+dv1} 925n {vdd+dv1} 926n {vdd} 1355n {vdd} 1356n {vdd+dv1} 1755n {vdd+dv1} 1756n {vdd} 2192n {vdd} 2193n {vdd+dv1} 2592n {vdd+dv1} 2593n {vdd} 2925n {vdd} 2926n {vdd+dv2} 3325n {vdd+dv2} 3326n {vdd} 3755n {vdd} 3756n {vdd+dv2} 4155n {vdd+dv2} 4156n {vdd} 4592n {vdd} 4593n {vdd+dv2} 4992n {vdd+dv2} 4993n {vdd})
Rsupply vsupply vdd 0.5
Cdecap vdd 0 200p

* reference current with a 20 meg source resistance
Iref vdd iref_src 10u
Rref_src iref_src 0 20meg
Rref_wire iref_src iref 100

.param period=100n clk_delay=0 rst_release=1
.include $ROOT/benches/lib/clock.sp
.include $ROOT/benches/lib/channel.sp

* held input -0.8 a, the largest held current, and code 3 tied to the stepped supply
Iin 0 tin -8u
Rd1_tie vdd d1_src 1
Rd0_tie vdd d0_src 1

.tran 0.5n 5400n

.control
run
.include $ROOT/benches/lib/channel_probe.sp

set wr_singlescale
set wr_vecnames
wrdata supply_step.dat vdd ph1 ixo ibo
.endc
.end
