* ============================================================================
* mux.spice  Tap select, input swap and enable for the comparator
* ============================================================================

.subckt mux vin tap4 tap8 sel8 swap en inp inn vdd vss

* ---- Control buffers -------------------------------------------------------
XMENP   enb  en   vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1   ; minimum inverters
XMENN   enb  en   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMEAP   ena  enb  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMEAN   ena  enb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMSWP   swb  swap vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMSWN   swb  swap vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMSLP   s8b  sel8 vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMSLN   s8b  sel8 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ---- Decode ----------------------------------------------------------------
* straight = en and not swap, crossed = en and swap, pick8 and pick4 select
* the tap while enabled. Each NOR output also gets its complement for the
* PMOS halves of the gates.
XMDAP1  da1  enb  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; straight = NOR(enb, swap)
XMDAP2  str  swap da1  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMDAN1  str  enb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMDAN2  str  swap vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMDBP1  db1  enb  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; crossed = NOR(enb, swb)
XMDBP2  crs  swb  db1  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMDBN1  crs  enb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMDBN2  crs  swb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMDCP1  dc1  enb  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; pick8 = NOR(enb, s8b)
XMDCP2  pk8  s8b  dc1  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMDCN1  pk8  enb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMDCN2  pk8  s8b  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMDDP1  dd1  enb  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; pick4 = NOR(enb, sel8)
XMDDP2  pk4  sel8 dd1  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMDDN1  pk4  enb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMDDN2  pk4  sel8 vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMIAP   strb str  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMIAN   strb str  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMIBP   crsb crs  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMIBN   crsb crs  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMICP   pk8b pk8  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMICN   pk8b pk8  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMIDP   pk4b pk4  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMIDN   pk4b pk4  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ---- Tap select ------------------------------------------------------------
* Inputs sit at 0 to 0.16 V, where the NMOS half carries the signal. The
* PMOS half balances the gate feedthrough of the NMOS half.
XMT8N   tap8 pk8  tap  vss  sg13_lv_nmos w=1u    l=0.13u ng=1   ; 1 kohm on
XMT8P   tap8 pk8b tap  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMT4N   tap4 pk4  tap  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMT4P   tap4 pk4b tap  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* ---- Input enable ----------------------------------------------------------
* vin passes one gate matched to the tap select, so both preamp inputs see two
* gates in series. With one gate on the vin side, the strobe kick that the
* preamp's Cgd brings back to its inputs was 4 mV larger on the tap side for
* 0.5 ns and moved the decision threshold by 0.5 mV with the tap side.
XMVEN   vin  ena  vinx vss  sg13_lv_nmos w=1u    l=0.13u ng=1   ; the one gate the RF line sees off
XMVEP   vin  enb  vinx vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* ---- Swap ------------------------------------------------------------------
XMVPN   vinx str  inp  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMVPP   vinx strb inp  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMVNN   vinx crs  inn  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMVNP   vinx crsb inn  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMTNN   tap  str  inn  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMTNP   tap  strb inn  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMTPN   tap  crs  inp  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XMTPP   tap  crsb inp  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* ---- Idle clamps -----------------------------------------------------------
XMCLP   inp  enb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1   ; preamp inputs low while disabled
XMCLN   inn  enb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMCLT   tap  enb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMCLV   vinx enb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ---- Estimated parasitics -------------------------------------------------
* The decode sits as two rows of minimum devices, about 20 um long, beside
* the switches, and the preamp's input pair about 30 um away. Minimum-width
* Metal1 or Metal2 is taken at 0.1 fF/um: the kit's Magic extraction rules
* give 0.085 fF/um to the substrate for a 0.16 um Metal1 line, and part of
* the coupling to its neighbours adds the rest. inp and inn, and vinx and
* tap, are routed alike, so neither mux order sees more load.
CWVIN   vin   vss  1.0f        ; 10 um Metal2 stub from rfout
CWVX    vinx  vss  1.5f        ; 15 um Metal1, enable gate to two swap gates
CWTAP   tap   vss  1.5f        ; 15 um Metal1, select gates to two swap gates
CWINP   inp   vss  3.0f        ; 30 um Metal2 to the preamp's edge
CWINN   inn   vss  3.0f
CWENB   enb   vss  3.5f        ; 35 um, four NOR gates, four clamps, one enable gate
CWENA   ena   vss  1.2f        ; 12 um, one enable gate
CWSTR   str   vss  2.0f        ; 20 um, one gate on each swap side
CWSTRB  strb  vss  2.0f
CWCRS   crs   vss  2.0f
CWCRSB  crsb  vss  2.0f
CWPK8   pk8   vss  1.2f        ; 12 um, one select gate
CWPK8B  pk8b  vss  1.2f
CWPK4   pk4   vss  1.2f
CWPK4B  pk4b  vss  1.2f

.ends mux
