* ============================================================================
* ind0p2.spice  Series inductor of 0.2 nH, one turn
* ============================================================================

.subckt ind0p2 a b vss
XL  a b vss inductor2 w=18u s=2.1u d=94u nr_r=1   ; 0.200 nH, narrowest winding with Q 10 at 6 GHz
.ends ind0p2
