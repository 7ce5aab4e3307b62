* ============================================================================
* core_inductor.spice  Core with a series inductor after p0.5
* ============================================================================

.subckt core rfin rfout en0p25 en0p5 en1 en2 en4 en8 en16a en16b
+ t4_0 t4_1 t4_2 t4_3 t4_4 t8_0 t8_1 t8_2 t8_3 t8_4
+ t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 t16b_0 t16b_1 t16b_2 t16b_3 t16b_4
+ vdd vss
X025   rfin n1    en0p25 vdd vss pad0p25
X05    n1   n2    en0p5  vdd vss pad0p5
XL1    n2   n2a   vss ind
X1     n2a  n3    en1    vdd vss pad1
X2     n3   n4    en2    vdd vss pad2
X16A   n4   n5    en16a  t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 vdd vss pad8
X4     n5   n6    en4    t4_0   t4_1   t4_2   t4_3   t4_4   vdd vss pad4
X8     n6   n7    en8    t8_0   t8_1   t8_2   t8_3   t8_4   vdd vss pad8
X16B   n7   rfout en16b  t16b_0 t16b_1 t16b_2 t16b_3 t16b_4 vdd vss pad8
.ends core
