* one channel with its bias and phases, held in reset
* cell 1 tracks the bench input in each reset track window, and xo and bo dump
Xclkgen vdd vddh 0 clk rst_n iref ph1 ph1b ph2 ph2b ph1s ph1sb trk trkb rsk rskb kimzo_clkgen
.include $ROOT/benches/lib/channel_body.sp
.include $ROOT/benches/lib/core.sp
