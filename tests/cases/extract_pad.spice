* ============================================================================
* extract_pad.spice  Schematic of the drawn-resistance test pad
* ============================================================================

.subckt pad a b en vdd vss
XMNE   enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XRS    a    b    vss  rppd w=6u l=1u b=0
XMS    a    enb  b    vss  sg13_lv_nmos w=20u l=0.13u ng=4
XRA    a    ma   vss  rppd w=0.5u l=2.67u b=0
XMPA   ma   en   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1
XRB    b    mb   vss  rppd w=0.5u l=2.67u b=0
XMPB   vss  en   mb   vss  sg13_lv_nmos w=2u l=0.13u ng=1
.ends pad
