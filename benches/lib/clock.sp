* clock and reset behind 50 ohm and 1 kohm
Vclk clk_src 0 PULSE(0 {vdd} {clk_delay} 1n 1n {period/2-1n} {period})
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 {rst_release} 0 {rst_release+1n} {vdd})
Rrst rst_src rst_n 1k
