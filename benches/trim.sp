trim: shunt trim of the four trimmed pads in the core at the calibration level
* ============================================================================
* trim.sp  Trim steps and range of p16a, p16b, p8 and p4
* ============================================================================

.include ../cells/core.spice

* ---- Supply, level and ports -----------------------------------------------
vsupply  vdd      0        dc {vdd}
vlevel   level    0        dc 0.4
rsource  level    rfin     50
rload    rfout    0        50

* ---- Core ------------------------------------------------------------------
xcore    rfin rfout en0p25 en0p5 en1 en2 en4 en8 en16a en16b
+        t4_0 t4_1 t4_2 t4_3 t4_4 t8_0 t8_1 t8_2 t8_3 t8_4
+        t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 t16b_0 t16b_1 t16b_2 t16b_3 t16b_4
+        vdd 0 core

* ---- Enables ---------------------------------------------------------------
ven0p25  d_en0p25 0        dc 0
ven0p5   d_en0p5  0        dc 0
ven1     d_en1    0        dc 0
ven2     d_en2    0        dc 0
ven4     d_en4    0        dc 0
ven8     d_en8    0        dc 0
ven16a   d_en16a  0        dc 0
ven16b   d_en16b  0        dc 0
ren0p25  d_en0p25 en0p25   1k
ren0p5   d_en0p5  en0p5    1k
ren1     d_en1    en1      1k
ren2     d_en2    en2      1k
ren4     d_en4    en4      1k
ren8     d_en8    en8      1k
ren16a   d_en16a  en16a    1k
ren16b   d_en16b  en16b    1k

* ---- Codes -----------------------------------------------------------------
* Each pad's code is one DC source that five drivers decode through 1 kohm,
* so a DC sweep steps the code. The half code keeps floor off its edges.
.subckt decoder code b0 b1 b2 b3 b4
bd0 d0 0 v = {vdd} * (floor((v(code) + 0.5) / 1)  - 2 * floor((v(code) + 0.5) / 2))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
r0  d0 b0 1k
r1  d1 b1 1k
r2  d2 b2 1k
r3  d3 b3 1k
r4  d4 b4 1k
.ends decoder

vcode16a code16a  0        dc 16
vcode16b code16b  0        dc 16
vcode8   code8    0        dc 16
vcode4   code4    0        dc 16
xdec16a  code16a  t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 decoder
xdec16b  code16b  t16b_0 t16b_1 t16b_2 t16b_3 t16b_4 decoder
xdec8    code8    t8_0   t8_1   t8_2   t8_3   t8_4   decoder
xdec4    code4    t4_0   t4_1   t4_2   t4_3   t4_4   decoder

.control
set num_threads=1

* ---- Reference state -------------------------------------------------------
op
let vref = v(rfout)
let vdd_v = v(vdd)

* ---- Each trimmed pad alone over its codes ---------------------------------
* The other trimmed pads hold code 16 while bypassed. The four sweeps land
* in plots dc1 to dc4.
foreach pad 16a 16b 8 4
  alter ven{$pad} dc = $&op1.vdd_v
  dc vcode{$pad} 0 31 1
  let att = 20 * log10(op1.vref / v(rfout))
  let steps = att[1,31] - att[0,30]
  let step_min = vecmin(steps)
  let step_max = vecmax(steps)
  let span = att[31] - att[0]
  let att16 = att[16]
  echo "step_p{$pad}_min_db = $&step_min"
  echo "step_p{$pad}_max_db = $&step_max"
  echo "span_p{$pad}_db = $&span"
  echo "code16_p{$pad}_db = $&att16"
  alter ven{$pad} dc = 0
end

let step_min_db = min(min(dc1.step_min, dc2.step_min), min(dc3.step_min, dc4.step_min))
let step_max_db = max(max(dc1.step_max, dc2.step_max), max(dc3.step_max, dc4.step_max))
let span_min_db = min(min(dc1.span, dc2.span), min(dc3.span, dc4.span))
echo "trim_step_min_db = $&step_min_db"
echo "trim_step_max_db = $&step_max_db"
echo "trim_span_min_db = $&span_min_db"
.endc

.end
