* ============================================================================
* lilstep.spice  Attenuator core with its calibration comparator
* ============================================================================

.subckt lilstep rfin rfout en0p25 en0p5 en1 en2 en4 en8 en16a en16b
+ t4_0 t4_1 t4_2 t4_3 t4_4 t8_0 t8_1 t8_2 t8_3 t8_4
+ t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 t16b_0 t16b_1 t16b_2 t16b_3 t16b_4
+ sample share sel8 swap muxen strobe pd comp vdd vss

* ---- RF path -----------------------------------------------------------------
XCORE  rfin rfout en0p25 en0p5 en1 en2 en4 en8 en16a en16b
+      t4_0 t4_1 t4_2 t4_3 t4_4 t8_0 t8_1 t8_2 t8_3 t8_4
+      t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 t16b_0 t16b_1 t16b_2 t16b_3 t16b_4
+      vdd vss core

* ---- Calibration comparator --------------------------------------------------
XREF   rfout tap4 tap8 sample share vdd vss refdiv
XMUX   rfout tap4 tap8 sel8 swap muxen inp inn vdd vss mux
XPRE   inp inn outp outn pd vdd vss preamp
XLAT   outp outn strobe comp compb vdd vss latch

.ends lilstep
