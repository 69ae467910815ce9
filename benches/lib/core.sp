* the core, on the bench's supply, rail and bias lines
Xcore vdd vddh 0 xin xo bo dump ph1 ph1b ph2 ph2b d0 d0b d1 d1b pbias pcas ncas kimzo_core
