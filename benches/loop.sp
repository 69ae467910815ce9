kimzo loop: three channels and the normalizer, 100 cycles at 10 MHz from reset

.param period=100n clk_delay=0 rst_release=275n
.param tstart=500n cycles=100
.include $ROOT/benches/lib/supply.sp
.include $ROOT/benches/lib/clock.sp

* test force held off through 1 kohm
Vforce force_src 0 0
Rforce_en force_src d_force_en 1k
Rforce1 force_src d_force1 1k
Rforce0 force_src d_force0 1k

.include $ROOT/spice/kimzo_channel.spice
.include $ROOT/spice/kimzo_top.spice
Xdut vdd 0 iref clk rst_n d_force_en d_force1 d_force0 dout1 dout2 dout3 kimzo_top

* next stage of each output pin
Xload1 dout1 0 0 vdd vdd nc1 sky130_fd_sc_hd__inv_2
Xload2 dout2 0 0 vdd vdd nc2 sky130_fd_sc_hd__inv_2
Xload3 dout3 0 0 vdd vdd nc3 sky130_fd_sc_hd__inv_2

.include $ROOT/benches/lib/loop_save.sp
.tran 0.5n {tstart+cycles*period+50n}

.control
run
.include $ROOT/benches/lib/loop_probe.sp

set wr_singlescale
set wr_vecnames
wrdata loop.dat ixo1 ibo1 ist1 ixo2 ibo2 ist2 ixo3 ibo3 ist3 dout1 dout2 dout3 d1 d0 ivdd vdd vddh
.endc
.end
