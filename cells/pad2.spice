* ============================================================================
* pad2.spice  Untrimmed 2 dB switched Pi pad
* ============================================================================

.subckt pad2 a b en vdd vss

* ---- Control buffer ----------------------------------------------------------
XMPE1  enb  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNE1  enb  en   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPE2  enn  enb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNE2  enn  enb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- Gate bias resistors -----------------------------------------------------
XRGS   enb  gs   vss rppd w=0.5u l=40u b=0   ; 21 k, series gate follows the line at RF
XRGP   enn  gp   vss rppd w=0.5u l=40u b=0   ; 21 k, shunt gates

* ---- Series arm --------------------------------------------------------------
XRS    a    b    vss rppd w=16u l=0.5u b=0    ; 12.5 ohm, 14.0 ohm Pi series with its two drawn straps
XMS    a    gs   b   pw  sg13_lv_nmos w=100u l=0.13u ng=20   ; 7 ohm on
XISO   pw   dnw  vss isolbox w=12u l=19u   ; floating wells, a third of a bulk body
XRPW   pw   vss  vss rppd w=0.5u l=100u b=0
XRNW   dnw  vdd  vss rppd w=0.5u l=100u b=0

* ---- Shunt arms --------------------------------------------------------------
XRA    a    ma   vss rppd w=1u   l=0.92u b=0   ; 310 ohm, arm less its switch
XMPA   ma   gp   vss vss sg13_lv_nmos w=13u l=0.13u ng=4   ; 54 ohm, about 15 % of the arm
XRB    b    mb   vss rppd w=1u   l=0.92u b=0
XMPB   mb   gp   vss vss sg13_lv_nmos w=13u l=0.13u ng=4

.ends pad2
