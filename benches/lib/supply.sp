* supply with its package resistance
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Cdecap vdd 0 200p

* reference current with a 20 meg source resistance
Iref vdd iref_src 10u
Rref_src iref_src 0 20meg
Rref_wire iref_src iref 100
