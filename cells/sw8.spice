* ============================================================================
* sw8.spice  Isolated series switch of the 8 dB pad
* ============================================================================

.subckt sw8 a gs b pw dnw vdd vss
XMS    a    gs   b   pw  sg13_lv_nmos w=150u l=0.13u ng=30   ; as pad8's series switch
XISO   pw   dnw  vss isolbox w=12u l=26u
XRPW   pw   vss  vss rppd w=0.5u l=100u b=0
XRNW   dnw  vdd  vss rppd w=0.5u l=100u b=0
.ends sw8
