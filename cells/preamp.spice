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
XMREF   bias ref  vdd  vdd  sg13_lv_pmos w=25u   l=0.5u  ng=5  ; weak inversion, 5 um fingers
XRPEAK  bias ref  vss       rppd         w=1u    l=28.58u b=0   ; 7.5 kohm, peak near 8 uA
XRREF   ref  sink vss       rppd         w=0.5u  l=192u  b=0    ; 100 kohm, 6 to 10 uA reference
XMSINK  sink pdb  vss  vss  sg13_lv_nmos w=4u    l=0.13u ng=2   ; 0.1 kohm, opens in power-down
XMOFF   bias pdb  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1   ; holds the tail off in power-down
XCBIAS  bias vdd  cap_cmim w=52u l=52u                           ; 4 pF, tail kicks fade below 0.1 mV

* ---- First stage -----------------------------------------------------------
* The input pair and its loads set most of the comparator offset, and the
* stage's gain divides the rest. Twice the current of the second stage, at
* the same current density and load drop, keeps the 80 um2 pair as fast as
* the 40 um2 one was. Its tail kicks the bias node twice as hard, hence the
* 4 pF bias capacitor.
XMTAIL  tail bias vdd  vdd  sg13_lv_pmos w=680u  l=0.5u  ng=68  ; 60 uA at 27 C, 10 um fingers
XMINP   mn   inp  tail vdd  sg13_lv_pmos w=160u  l=0.5u  ng=16  ; weak inversion, 80 um2 for offset
XMINN   mp   inn  tail vdd  sg13_lv_pmos w=160u  l=0.5u  ng=16  ; well at vdd raises |Vt| for headroom
XRLP    mn   vss  vss       rppd         w=1.5u  l=45.8u  b=0   ; 7.95 kohm, 0.24 V drop at 85 C, wide for matching
XRLN    mp   vss  vss       rppd         w=1.5u  l=45.8u  b=0

* ---- Second stage ----------------------------------------------------------
* The latch's strobe lifts its inputs by about 0.2 V for a nanosecond. On the
* first stage's outputs that kick came back through Cgd to the inputs, where
* the tap side and the vin side recover at different rates, and moved the
* decision threshold by 0.2 mV with the tap side. The second stage keeps it
* off the first stage.
XMTAIL2 tail2 bias vdd vdd  sg13_lv_pmos w=340u  l=0.5u  ng=34  ; 30 uA, same mirror
XMINP2  outn mp   tail2 tail2 sg13_lv_pmos w=20u l=0.5u  ng=4   ; well on the source for headroom
XMINN2  outp mn   tail2 tail2 sg13_lv_pmos w=20u l=0.5u  ng=4
XRLP2   outn vss  vss       rppd         w=0.5u  l=38.4u  b=0   ; 19.9 kohm, 0.3 V drop
XRLN2   outp vss  vss       rppd         w=0.5u  l=38.4u  b=0

* ---- Output filter ---------------------------------------------------------
* 30 fF a side keeps the input-referred noise of .noise under 120 uV, at the
* cost of about 1 ns of settling.
XCOP    outp vss  cap_cmim w=4.5u l=4.5u
XCON    outn vss  cap_cmim w=4.5u l=4.5u

* ---- Estimated parasitics -------------------------------------------------
* The 10 um fingers sit in three rows: the tail mirror (68 fingers, about
* 70 um), the interdigitated input pair (32 fingers) and the second stage with
* its mirror (42 fingers). The 4 pF bias capacitor and the resistors lie
* beside them, and the latch next to the outputs. Minimum-width Metal1 or
* Metal2 is taken at 0.1 fF/um and a 1 um source strap at 0.15 fF/um. The
* kit's Magic extraction rules give 0.085 and 0.114 fF/um to the substrate
* for those Metal1 widths, and part of the coupling to neighbours adds the
* rest. The capacitors' bottom plates sit on supplies.
CWINP   inp   vss  4.0f        ; 40 um, gate straps of 16 fingers from the cell edge
CWINN   inn   vss  4.0f
CWTAIL  tail  vss  16f         ; 110 um strap, pair sources and 68 tail drains
CWMN    mn    vss  5.5f        ; 55 um, pair drains, load head, second-stage gate
CWMP    mp    vss  5.5f
CWTL2   tail2 vss  7.5f        ; 50 um strap, second pair and 34 tail drains
CWOUTP  outp  vss  5.0f        ; 50 um, drains, load, filter and the run to the latch
CWOUTN  outn  vss  5.0f
CWBIAS  bias  vss  12f         ; 120 um, gate straps of the three mirror rows
CWREF   ref   vss  1.5f        ; 15 um, reference gate and two resistor heads
CWSINK  sink  vss  1.0f        ; 10 um, resistor head to the sink switch
CWPDB   pdb   vss  2.0f        ; 20 um, sink and hold-off gates

.ends preamp
