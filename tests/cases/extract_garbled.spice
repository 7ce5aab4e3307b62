* ============================================================================
* extract_garbled.spice  Schematic cut short before its .ends
* ============================================================================

.subckt cell in out g vdd vss
XM1   in   g    mid  pw   sg13_lv_nmos w=10u l=0.13u ng=2
XR1   mid  out  vss  rppd w=0.5u
