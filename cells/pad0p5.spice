* ============================================================================
* pad0p5.spice  Untrimmed 0.5 dB switched Pi pad
* ============================================================================

.subckt pad0p5 a b en vdd vss

* ---- Control buffer ----------------------------------------------------------
XMPE1  enb  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNE1  enb  en   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPE2  enn  enb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNE2  enn  enb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- Gate bias resistors -----------------------------------------------------
XRGS   enb  gs   vss rppd w=0.5u l=40u b=0   ; 21 k, series gate follows the line at RF
XRGP   enn  gp   vss rppd w=0.5u l=40u b=0   ; 21 k, shunt gates

* ---- Series arm --------------------------------------------------------------
XRS    a    b    vss rppd w=50u l=0.5u b=0    ; 4.0 ohm, 4.9 ohm Pi series with its two drawn straps
XMS    a    gs   b   pw  sg13_lv_nmos w=30u l=0.13u ng=6   ; 24 ohm on
XISO   pw   dnw  vss isolbox w=12u l=9.2u   ; floating wells, a third of a bulk body
XRPW   pw   vss  vss rppd w=0.5u l=100u b=0
XRNW   dnw  vdd  vss rppd w=0.5u l=100u b=0

* ---- Shunt arms --------------------------------------------------------------
XRA    a    ma   vss rppd w=0.5u l=1.38u b=0   ; 855 ohm, arm less its switch
XMPA   ma   gp   vss vss sg13_lv_nmos w=4u l=0.13u ng=1   ; 176 ohm, about 15 % of the arm
XRB    b    mb   vss rppd w=0.5u l=1.38u b=0
XMPB   mb   gp   vss vss sg13_lv_nmos w=4u l=0.13u ng=1

.ends pad0p5
