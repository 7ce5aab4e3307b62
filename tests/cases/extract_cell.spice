* ============================================================================
* extract_cell.spice  Schematic of the extraction test cell
* ============================================================================

.subckt cell in out g vdd vss
XM1   in   g    mid  pw   sg13_lv_nmos w=10u l=0.13u ng=2
XISO  pw   dnw  vss  isolbox w=12u l=8u
XR1   mid  out  vss  rppd w=0.5u l=20u b=0
XRPW  pw   vss  vss  rppd w=0.5u l=100u b=0
XRNW  dnw  vdd  vss  rppd w=0.5u l=100u b=0
.ends cell
