.subckt pad8 a b en t0 t1 t2 t3 t4 vdd vss
.ends
