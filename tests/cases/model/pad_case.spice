* ============================================================================
* pad_case.spice  Small switched Pi pad for the model's mismatch test
* ============================================================================

.subckt padcase a b en vdd vss
XMPE1  enb  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNE1  enb  en   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRGS   enb  gs   vss rppd w=0.5u l=40u b=0
XRGP   en   gp   vss rppd w=0.5u l=40u b=0
XRS    a    b    vss rppd w=2u   l=1u  b=0   ; series
XMS    a    gs   b   vss sg13_lv_nmos w=20u l=0.13u ng=4
XRA    a    ma   vss rppd w=1u   l=1u  b=0   ; shunt arm at a
XMPA   ma   gp   vss vss sg13_lv_nmos w=10u l=0.13u ng=2
XRB    b    mb   vss rppd w=1u
+ l=1u b=0
XMPB   mb   gp   vss vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends padcase
