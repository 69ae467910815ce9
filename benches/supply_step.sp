kimzo supply_step: held current across 100 mV supply steps with 1 ns edges, slope code 3

* each step goes away from the corner's supply and back two periods later, inside 1.62 V to 1.98 V
* the pairs land in ph1 (cell 2 holds) and early and late in ph2 (cell 1 holds)
* at 1.8 V the early ph2 pair goes down and the others up
.param dv1 = {vdd > 1.9 ? -0.1 : 0.1}
.param dv2 = {vdd > 1.7 && vdd < 1.9 ? -0.1 : dv1}
Vsupply vsupply 0 PWL(0 {vdd} 425n {vdd} 426n {vdd+dv1} 625n {vdd+dv1} 626n {vdd} 855n {vdd} 856n {vdd+dv2} 1055n {vdd+dv2} 1056n {vdd} 1292n {vdd} 1293n {vdd+dv1} 1492n {vdd+dv1} 1493n {vdd})
Rsupply vsupply vdd 0.5
Cdecap vdd 0 200p

* reference current with a 20 meg source resistance
Iref vdd iref_src 10u
Rref_src iref_src 0 20meg
Rref_wire iref_src iref 100

.param period=100n clk_delay=0 rst_release=1
.include $ROOT/benches/lib/clock.sp
Xclkgen vdd line_rail 0 clk rst_n iref ph1 ph1b ph2 ph2b ph1s ph1sb trk trkb rsk rskb kimzo_clkgen
.include $ROOT/benches/lib/channel_body.sp
Xcore core_vdd core_well 0 xin xo bo dump ph1 ph1b ph2 ph2b d0 d0b d1 d1b core_pbias core_pcas core_ncas kimzo_core

* paths of the supply step
* Each path can be held at its level before the steps while the rest of the channel sees them. A
* run with one path held, against the run with none, gives that path's share of the held shift:
* the phase lines (their drivers' rail, through the switches and dummies), the switch pfets'
* n-wells, the core's bias lines (what pbias and pcas miss of vdd, and what ncas takes from it),
* and J with the mirror's p units (their vdd).
.param hold_line=0 hold_well=0 hold_bias=0 hold_j=0
.param vddh0=1.78 vdd0=1.8 pbias0=1 pcas0=1 ncas0=1
.param ron=1m roff=1e12
Rline_rail vddh line_rail {hold_line ? roff : ron}
Rline_held line_held line_rail {hold_line ? ron : roff}
Vline_held line_held 0 {vddh0}
Rwell_rail vddh core_well {hold_well ? roff : ron}
Rwell_held well_held core_well {hold_well ? ron : roff}
Vwell_held well_held 0 {vddh0}
Rj_rail vdd core_vdd {hold_j ? roff : ron}
Rj_held j_held core_vdd {hold_j ? ron : roff}
Vj_held j_held 0 {vdd0}

* bias lines as built, following vdd exactly (ncas held), or held
Rpbias_line pbias core_pbias {hold_bias || hold_j ? roff : ron}
Rpbias_track pbias_track core_pbias {hold_bias ? ron : roff}
Rpbias_held pbias_held core_pbias {hold_j ? ron : roff}
Bpbias_track pbias_track 0 V = v(vdd) - {vdd0} + {pbias0}
Vpbias_held pbias_held 0 {pbias0}
Rpcas_line pcas core_pcas {hold_bias || hold_j ? roff : ron}
Rpcas_track pcas_track core_pcas {hold_bias ? ron : roff}
Rpcas_held pcas_held core_pcas {hold_j ? ron : roff}
Bpcas_track pcas_track 0 V = v(vdd) - {vdd0} + {pcas0}
Vpcas_held pcas_held 0 {pcas0}
Rncas_line ncas core_ncas {hold_bias || hold_j ? roff : ron}
Rncas_held ncas_held core_ncas {hold_bias || hold_j ? ron : roff}
Vncas_held ncas_held 0 {ncas0}

* phase-line load of the other two channels and the top-level wiring, so vddh carries the IP's
* line charge: two sets of switch and dummy gates, and 15 fF of wire on ph1 and ph2 as in kimzo_top
Cload_ph1 ph1 0 25f
Cload_ph2 ph2 0 31f
Cload_ph1b ph1b 0 10f
Cload_ph2b ph2b 0 16f

* bias-line load of the other two channels
* lumped p units, cascodes and n memory devices of the same gate area, at the channels' current
* density, so the lines see the whole IP's gates and their channel charge goes to the same rails
XLp lp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=252 l=2 ad=73 as=73 pd=505 ps=505
XLpc ld pcas lp vdd sky130_fd_pr__pfet_01v8_lvt w=252 l=0.5 ad=73 as=73 pd=505 ps=505
XLnc ld ncas ln 0 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46 as=46 pd=321 ps=321
XLn ln ld 0 0 sky130_fd_pr__nfet_01v8_lvt w=160 l=4 ad=46 as=46 pd=321 ps=321
XLs ls iref 0 0 sky130_fd_pr__nfet_01v8_lvt w=22 l=4 ad=6.4 as=6.4 pd=45 ps=45
XLsc vdd ncas ls 0 sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 ad=4.1 as=4.1 pd=29 ps=29

* held input -0.8 a, the largest held current, and code 3 tied to the stepped supply
Iin 0 tin -8u
Rd1_tie vdd d1_src 1
Rd0_tie vdd d0_src 1

.save v(pbias) v(pcas) v(ncas) v(vddh)
.tran 0.5n 1560n

.control
run
.include $ROOT/benches/lib/channel_probe.sp

set wr_singlescale
set wr_vecnames
let pbias = v(pbias)
let pcas = v(pcas)
let ncas = v(ncas)
let vddh = v(vddh)
wrdata supply_step.dat vdd ph1 ixo ibo pbias pcas ncas vddh

* levels before the steps, for the held paths
let level = vddh[0]
alterparam vddh0 = $&level
let level = vdd[0]
alterparam vdd0 = $&level
let level = pbias[0]
alterparam pbias0 = $&level
let level = pcas[0]
alterparam pcas0 = $&level
let level = ncas[0]
alterparam ncas0 = $&level

* one run for each held path
foreach path line well bias j
  alterparam hold_{$path} = 1
  reset
  run
  .include $ROOT/benches/lib/channel_probe.sp
  wrdata supply_step_{$path}.dat vdd ph1 ixo ibo
  alterparam hold_{$path} = 0
end
.endc
.end
