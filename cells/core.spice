* ============================================================================
* core.spice  Attenuator core, eight switched Pi pads
* ============================================================================

.subckt core rfin rfout en0p25 en0p5 en1 en2 en4 en8 en16a en16b
+ t4_0 t4_1 t4_2 t4_3 t4_4 t8_0 t8_1 t8_2 t8_3 t8_4
+ t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 t16b_0 t16b_1 t16b_2 t16b_3 t16b_4
+ vdd vss

* ---- Pads and series inductors, input to output -----------------------------
* The small pads sit at the input end, so that the calibration level moves
* the bypassed switches' resistance upstream of the trimmed pads.
X025   rfin n1    en0p25 vdd vss pad0p25
X05    n1   l1    en0p5  vdd vss pad0p5
XL1    l1   n2    vss ind0p25
X1     n2   n3    en1    vdd vss pad1
X2     n3   l2    en2    vdd vss pad2
XL2    l2   n4    vss ind0p25
X16A   n4   n5    en16a  t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 vdd vss pad8
X4     n5   l3    en4    t4_0   t4_1   t4_2   t4_3   t4_4   vdd vss pad4
XL3    l3   n6    vss ind0p25
X8     n6   l4    en8    t8_0   t8_1   t8_2   t8_3   t8_4   vdd vss pad8
XL4    l4   n7    vss ind0p25
X16B   n7   rfout en16b  t16b_0 t16b_1 t16b_2 t16b_3 t16b_4 vdd vss pad8

.ends core
