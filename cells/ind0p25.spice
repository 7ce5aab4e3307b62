* ============================================================================
* ind0p25.spice  Series inductor of 0.25 nH, one turn
* ============================================================================

.subckt ind0p25 a b vss
XL  a b vss inductor2 w=16u s=2.1u d=112u nr_r=1   ; 0.25 nH, narrowest winding with Q 10 at 6 GHz
.ends ind0p25
