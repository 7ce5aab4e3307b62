* ============================================================================
* preamp.spice  PMOS-input resistively loaded preamplifier
* ============================================================================

.subckt preamp inp inn outp outn pd vdd vss

* ---- Power-down buffer -----------------------------------------------------
XMPD    pdb  pd   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; drives two gates
XMND    pdb  pd   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ---- Bias ------------------------------------------------------------------
* The reference diode returns through the peak resistor, so the mirrored tail
* current sits at its maximum against the reference current and follows kT/q.
* The tail then holds gm times the load resistance, and the load drop, nearly
* constant over supply, process and temperature.
XMREF   bias ref  vdd  vdd  sg13_lv_pmos w=50u   l=1u    ng=10  ; weak inversion, 5 um fingers
XRPEAK  bias ref  vss       rppd         w=1u    l=28.58u b=0   ; 7.5 kohm, peak near 8 uA
XRREF   ref  sink vss       rppd         w=0.5u  l=192u  b=0    ; 100 kohm, 6 to 10 uA reference
XMSINK  sink pdb  vss  vss  sg13_lv_nmos w=4u    l=0.13u ng=2   ; 0.1 kohm, opens in power-down
XMOFF   bias pdb  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; holds the tail off in power-down

* ---- Tail and input pair ---------------------------------------------------
XMTAIL  tail bias vdd  vdd  sg13_lv_pmos w=180u  l=1u    ng=18  ; 8 uA at 27 C, 10 um fingers
XMINP   outn inp  tail vdd  sg13_lv_pmos w=80u   l=0.5u  ng=8   ; deep weak inversion, 40 um2 for offset
XMINN   outp inn  tail vdd  sg13_lv_pmos w=80u   l=0.5u  ng=8   ; well at vdd raises |Vt| for headroom

* ---- Loads -----------------------------------------------------------------
XRLP    outn vss  vss       rppd         w=0.5u  l=136.3u b=0   ; 71 kohm, 0.28 V drop at 85 C
XRLN    outp vss  vss       rppd         w=0.5u  l=136.3u b=0

.ends preamp
