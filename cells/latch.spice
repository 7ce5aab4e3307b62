* ============================================================================
* latch.spice  PMOS-input StrongARM latch with SR output latch
* ============================================================================

.subckt latch inp inn clk q qb vdd vss

* ---- Clock buffer ----------------------------------------------------------
XMCP    clkb clk  vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1   ; drives tail and six resets
XMCN    clkb clk  vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* ---- StrongARM -------------------------------------------------------------
XMTAIL  tail clkb vdd  vdd  sg13_lv_pmos w=8u    l=0.13u ng=2   ; evaluates while clk is high
XMINP   xn   inp  tail vdd  sg13_lv_pmos w=8u    l=0.5u  ng=2   ; 4 um2, 1.6 mV sigma for the pair
XMINN   xp   inn  tail vdd  sg13_lv_pmos w=8u    l=0.5u  ng=2
XMCPN   on   op   xn   vdd  sg13_lv_pmos w=2u    l=0.2u  ng=1   ; cross-coupled pair
XMCPP   op   on   xp   vdd  sg13_lv_pmos w=2u    l=0.2u  ng=1
XMCNN   on   op   vss  vss  sg13_lv_nmos w=1u    l=0.2u  ng=1
XMCNP   op   on   vss  vss  sg13_lv_nmos w=1u    l=0.2u  ng=1

* ---- Reset -----------------------------------------------------------------
XMRXN   xn   clkb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   ; clears the pair drains
XMRXP   xp   clkb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRON   on   clkb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1   ; outputs low hold the SR latch
XMROP   op   clkb vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ---- Output buffers --------------------------------------------------------
* Equal inverters isolate on and op from the SR latch. Its gate loads depend
* on the held state and gave the latch a memory of 1.5 mV at its input,
* favouring the opposite of the last decision.
XMBNP   onb  on   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMBNN   onb  on   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMBPP   opb  op   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMBPN   opb  op   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ---- SR latch --------------------------------------------------------------
* op rises when inp is above inn, so opb falls and sets q. Both buffer
* outputs sit high in reset and the NAND pair holds q.
XMSP1   q    opb  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; q = NAND(opb, qb)
XMSP2   q    qb   vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1   ; wider, so the operating point picks q high
XMSN1   q    opb  qs1  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMSN2   qs1  qb   vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMRP1   qb   onb  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; qb = NAND(onb, q)
XMRP2   qb   q    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMRN1   qb   onb  qr1  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMRN2   qr1  q    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* ---- Estimated parasitics -------------------------------------------------
* The 28 devices sit in a block of about 20 by 15 um. Minimum-width Metal1 is
* taken at 0.1 fF/um and the 1 um tail strap at 0.15 fF/um, as in the preamp.
* The run from the preamp to inp and inn is counted in the preamp. Both sides
* of the latch get the same load.
CWCLKB  clkb  vss  2.5f        ; 25 um, tail gate and four reset gates
CWTAIL  tail  vss  1.2f        ; 8 um strap, tail drain and pair sources
CWXN    xn    vss  0.6f        ; 6 um, pair drain, cross-pair source, reset
CWXP    xp    vss  0.6f
CWON    on    vss  1.2f        ; 12 um, cross-coupled gates, reset and buffer
CWOP    op    vss  1.2f
CWONB   onb   vss  0.8f        ; 8 um, buffer to the SR latch
CWOPB   opb   vss  0.8f
CWQ     q     vss  1.0f        ; 10 um, SR cross-coupling and output
CWQB    qb    vss  1.0f

.ends latch
