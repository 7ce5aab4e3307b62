* ============================================================================
* extract_ind_cell.spice  Schematic of the inductor extraction test cell
* ============================================================================

.subckt indcell in out g vss
XM1   out  g    mid  vss  sg13_lv_nmos w=2u l=0.13u ng=1
XL    in   mid  vss  inductor2 w=18u s=2.1u d=94u nr_r=1
.ends indcell
