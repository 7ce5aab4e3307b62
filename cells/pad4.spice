* ============================================================================
* pad4.spice  Trimmed 4 dB switched Pi pad
* ============================================================================

.subckt pad4 a b en t0 t1 t2 t3 t4 vdd vss

* ---- Control buffers ---------------------------------------------------------
XMPE1  enb  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNE1  enb  en   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPE2  enn  enb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNE2  enn  enb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XMPT0  tb0  t0   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNT0  tb0  t0   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPU0  tn0  tb0  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNU0  tn0  tb0  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPT1  tb1  t1   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNT1  tb1  t1   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPU1  tn1  tb1  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNU1  tn1  tb1  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPT2  tb2  t2   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNT2  tb2  t2   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPU2  tn2  tb2  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNU2  tn2  tb2  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPT3  tb3  t3   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNT3  tb3  t3   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPU3  tn3  tb3  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNU3  tn3  tb3  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPT4  tb4  t4   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNT4  tb4  t4   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPU4  tn4  tb4  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMNU4  tn4  tb4  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- Gate bias resistors -----------------------------------------------------
XRGS   enb  gs   vss rppd w=0.5u l=40u b=0   ; 21 k, series gate follows the line at RF
XRGP   enn  gp   vss rppd w=0.5u l=40u b=0   ; 21 k, shunt gates
XRG0   tn0  g0   vss rppd w=0.5u l=40u b=0
XRG1   tn1  g1   vss rppd w=0.5u l=40u b=0
XRG2   tn2  g2   vss rppd w=0.5u l=40u b=0
XRG3   tn3  g3   vss rppd w=0.5u l=40u b=0
XRG4   tn4  g4   vss rppd w=0.5u l=40u b=0

* ---- Series arm --------------------------------------------------------------
XRS    a    b    vss rppd w=8.45u l=0.5u b=0   ; 23.7 ohm, 26 ohm Pi series with its two drawn straps
XMS    a    gs   b   pw  sg13_lv_nmos w=180u l=0.13u ng=36   ; 4 ohm on, 5 um fingers
XISO   pw   dnw  vss isolbox w=12u l=30u                     ; p-well under XMS
XRPW   pw   vss  vss rppd w=0.5u l=100u b=0                  ; 52 k, p-well floats at RF
XRNW   dnw  vdd  vss rppd w=0.5u l=100u b=0                  ; 52 k, deep n-well floats at RF

* Both wells float. The deep n-well's substrate diode then sits in series
* with the p-well, which halves the junction capacitance on the line against
* a deep n-well tied to vdd.

* ---- Shunt arm at a ----------------------------------------------------------
* Trim branches are drawn from one 1.35 kohm rppd unit (0.5 x 2.33 um).
XRA    a    ma   vss rppd w=2u   l=1.78u b=0   ; 266 ohm, code 0 end, centres the corners' codes
XCA    a    ma   cap_cmim w=8.8u l=8.8u                    ; 118 fF, arm admittance rises with frequency to track the bypass phase, bottom plate on ma
XRA0A  a    na0a vss rppd w=0.5u l=2.33u b=0   ; LSB branch, four units in series, 5.4 k, 0.05 dB
XRA0B  na0a na0b vss rppd w=0.5u l=2.33u b=0
XRA0C  na0b na0c vss rppd w=0.5u l=2.33u b=0
XRA0D  na0c ka0  vss rppd w=0.5u l=2.33u b=0
XRA1A  a    na1  vss rppd w=0.5u l=2.33u b=0   ; two in series, 2.7 k
XRA1B  na1  ka1  vss rppd w=0.5u l=2.33u b=0
XRA2   a    ka2  vss rppd w=0.5u l=2.33u b=0   ; one unit, 1.35 k
XRA3A  a    ka3  vss rppd w=0.5u l=2.33u b=0   ; two in parallel, 676 ohm
XRA3B  a    ka3  vss rppd w=0.5u l=2.33u b=0
XRA4A  a    ka4  vss rppd w=0.5u l=2.33u b=0   ; four in parallel, 338 ohm, MSB branch
XRA4B  a    ka4  vss rppd w=0.5u l=2.33u b=0
XRA4C  a    ka4  vss rppd w=0.5u l=2.33u b=0
XRA4D  a    ka4  vss rppd w=0.5u l=2.33u b=0
XRDA1  vss  vss  vss rppd w=0.5u l=2.33u b=0   ; end dummies of the unit row, off the line
XRDA2  vss  vss  vss rppd w=0.5u l=2.33u b=0
XMA0   ka0  g0   ma  vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; Ron near 30 % of each branch
XMA1   ka1  g1   ma  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMA2   ka2  g2   ma  vss sg13_lv_nmos w=2u   l=0.13u ng=2
XMA3   ka3  g3   ma  vss sg13_lv_nmos w=4u   l=0.13u ng=4
XMA4   ka4  g4   ma  vss sg13_lv_nmos w=8u   l=0.13u ng=8
XMPA   ma   gp   vss vss sg13_lv_nmos w=20u   l=0.13u ng=5   ; 35 ohm, 12 % of the arm, kept narrow because its off capacitance loads the line in bypass

* ---- Shunt arm at b ----------------------------------------------------------
XRB    b    mb   vss rppd w=2u   l=1.78u b=0
XCB    b    mb   cap_cmim w=8.8u l=8.8u
XRB0A  b    nb0a vss rppd w=0.5u l=2.33u b=0
XRB0B  nb0a nb0b vss rppd w=0.5u l=2.33u b=0
XRB0C  nb0b nb0c vss rppd w=0.5u l=2.33u b=0
XRB0D  nb0c kb0  vss rppd w=0.5u l=2.33u b=0
XRB1A  b    nb1  vss rppd w=0.5u l=2.33u b=0
XRB1B  nb1  kb1  vss rppd w=0.5u l=2.33u b=0
XRB2   b    kb2  vss rppd w=0.5u l=2.33u b=0
XRB3A  b    kb3  vss rppd w=0.5u l=2.33u b=0
XRB3B  b    kb3  vss rppd w=0.5u l=2.33u b=0
XRB4A  b    kb4  vss rppd w=0.5u l=2.33u b=0
XRB4B  b    kb4  vss rppd w=0.5u l=2.33u b=0
XRB4C  b    kb4  vss rppd w=0.5u l=2.33u b=0
XRB4D  b    kb4  vss rppd w=0.5u l=2.33u b=0
XRDB1  vss  vss  vss rppd w=0.5u l=2.33u b=0
XRDB2  vss  vss  vss rppd w=0.5u l=2.33u b=0
XMB0   kb0  g0   mb  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB1   kb1  g1   mb  vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMB2   kb2  g2   mb  vss sg13_lv_nmos w=2u   l=0.13u ng=2
XMB3   kb3  g3   mb  vss sg13_lv_nmos w=4u   l=0.13u ng=4
XMB4   kb4  g4   mb  vss sg13_lv_nmos w=8u   l=0.13u ng=8
XMPB   mb   gp   vss vss sg13_lv_nmos w=20u   l=0.13u ng=5

.ends pad4
