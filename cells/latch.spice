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

* ---- SR latch --------------------------------------------------------------
* op rises when inp is above inn and sets q. Two NOR gates hold q while the
* StrongARM outputs sit low in reset.
XMSP1   qs1  on   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; q = NOR(on, qb)
XMSP2   q    qb   qs1  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMSN1   q    on   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMSN2   q    qb   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRP1   qr1  op   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; qb = NOR(op, q)
XMRP2   qb   q    qr1  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMRN1   qb   op   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRN2   qb   q    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

.ends latch
