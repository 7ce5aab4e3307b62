taps: held taps of the reference divider and comparator decisions
* ============================================================================
* taps.sp  Reference divider, mux, preamp and latch through six decisions
* ============================================================================

* ---- Supply ----------------------------------------------------------------
Vdd     vdd   0     {vdd}

* ---- Calibration level -----------------------------------------------------
* vin stands for rfout, with about 30 ohm of core output resistance. Each
* decision samples the reference level (0.15 V, then 0.13 V), and the share
* phase steps vin to 1 mV beside the ideal tap of that level.
*   decision  level  tap  swap  share-phase vin       expected q
*   0         0.15   8    0     tap8 + 1 mV 0.060544  1
*   1         0.15   8    1     tap8 + 1 mV 0.060544  0
*   2         0.15   4    0     tap4 - 1 mV 0.093372  0
*   3         0.15   4    1     tap4 - 1 mV 0.093372  1
*   4         0.13   8    0     tap8 - 1 mV 0.050605  0
*   5         0.13   4    1     tap4 - 1 mV 0.080789  1
Vlev    slev  0     pwl(0 0.15 200n 0.15 201n 0.060544 400n 0.060544 401n 0.15
+                       500n 0.15 501n 0.060544 700n 0.060544 701n 0.15
+                       800n 0.15 801n 0.093372 1000n 0.093372 1001n 0.15
+                       1100n 0.15 1101n 0.093372 1300n 0.093372 1301n 0.13
+                       1400n 0.13 1401n 0.050605 1600n 0.050605 1601n 0.13
+                       1700n 0.13 1701n 0.080789 1900n 0.080789 1901n 0.13)
Rlev    slev  vin   30

* ---- Sequencer outputs -----------------------------------------------------
* One decision takes three 100 ns cycles from t0 = 100 ns + 300 ns x decision.
* sample is high for the first 50 ns, share rises at t0 + 100 ns, strobe at
* t0 + 250 ns, and both fall at t0 + 300 ns as sample rises again. Edges are
* 1 ns, from 1 kohm as a logic output would drive them.
Vsmp    ssmp  0     pwl(0 0 100n 0 101n {vdd} 150n {vdd} 151n 0 400n 0 401n {vdd} 450n {vdd} 451n 0
+                       700n 0 701n {vdd} 750n {vdd} 751n 0 1000n 0 1001n {vdd} 1050n {vdd} 1051n 0
+                       1300n 0 1301n {vdd} 1350n {vdd} 1351n 0 1600n 0 1601n {vdd} 1650n {vdd} 1651n 0
+                       1900n 0 1901n {vdd} 1950n {vdd} 1951n 0)
Vshr    sshr  0     pwl(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 700n {vdd} 701n 0
+                       800n 0 801n {vdd} 1000n {vdd} 1001n 0 1100n 0 1101n {vdd} 1300n {vdd} 1301n 0
+                       1400n 0 1401n {vdd} 1600n {vdd} 1601n 0 1700n 0 1701n {vdd} 1900n {vdd} 1901n 0)
Vstb    sstb  0     pwl(0 0 350n 0 351n {vdd} 400n {vdd} 401n 0 650n 0 651n {vdd} 700n {vdd} 701n 0
+                       950n 0 951n {vdd} 1000n {vdd} 1001n 0 1250n 0 1251n {vdd} 1300n {vdd} 1301n 0
+                       1550n 0 1551n {vdd} 1600n {vdd} 1601n 0 1850n 0 1851n {vdd} 1900n {vdd} 1901n 0)
Vsel    ssel  0     pwl(0 {vdd} 700n {vdd} 701n 0 1300n 0 1301n {vdd} 1600n {vdd} 1601n 0)
Vswp    sswp  0     pwl(0 0 400n 0 401n {vdd} 700n {vdd} 701n 0 1000n 0 1001n {vdd} 1300n {vdd} 1301n 0
+                       1600n 0 1601n {vdd})
Ven     sen   0     {vdd}
Vpd     spd   0     0
Rsmp    ssmp  sample 1k
Rshr    sshr  share  1k
Rstb    sstb  strobe 1k
Rsel    ssel  sel8   1k
Rswp    sswp  swap   1k
Ren     sen   en     1k
Rpd     spd   pd     1k

* ---- Reference divider, mux, preamp and latch ------------------------------
Xref    vin   tap4  tap8  sample share vdd  0     refdiv
Xmux    vin   tap4  tap8  sel8  swap  en    inp   inn   vdd   0     mux
Xpre    inp   inn   outp  outn  pd    vdd   0     preamp
Xlat    outp  outn  strobe q    qb    vdd   0     latch

.control
set noaskquit
save vin tap4 tap8 q inp inn outp outn
tran 0.2n 2000n

* ---- Held taps -------------------------------------------------------------
* vin is read 1 ns before sample falls, the taps 1 ns before strobe rises.
let r8 = 10^(-8.025/20)
let r4 = 10^(-4.025/20)
meas tran vh0 find v(vin) at=149n
meas tran vh1 find v(vin) at=449n
meas tran vh2 find v(vin) at=749n
meas tran vh3 find v(vin) at=1049n
meas tran vh4 find v(vin) at=1349n
meas tran vh5 find v(vin) at=1649n
meas tran t80 find v(tap8) at=349n
meas tran t81 find v(tap8) at=649n
meas tran t42 find v(tap4) at=949n
meas tran t43 find v(tap4) at=1249n
meas tran t84 find v(tap8) at=1549n
meas tran t45 find v(tap4) at=1849n
let e80 = 20 * log10(t80 / (r8 * vh0))
let e81 = 20 * log10(t81 / (r8 * vh1))
let e84 = 20 * log10(t84 / (r8 * vh4))
let e42 = 20 * log10(t42 / (r4 * vh2))
let e43 = 20 * log10(t43 / (r4 * vh3))
let e45 = 20 * log10(t45 / (r4 * vh5))
let tap8_error_db = e80
if abs(e81) > abs(tap8_error_db)
  let tap8_error_db = e81
end
if abs(e84) > abs(tap8_error_db)
  let tap8_error_db = e84
end
let tap4_error_db = e42
if abs(e43) > abs(tap4_error_db)
  let tap4_error_db = e43
end
if abs(e45) > abs(tap4_error_db)
  let tap4_error_db = e45
end
echo "tap8_error_db_150mv = $&e80"
echo "tap8_error_db_130mv = $&e84"
echo "tap4_error_db_150mv = $&e42"
echo "tap4_error_db_130mv = $&e45"
echo "tap8_error_db = $&tap8_error_db"
echo "tap4_error_db = $&tap4_error_db"

* ---- Decisions -------------------------------------------------------------
meas tran q0 find v(q) at=398n
meas tran q1 find v(q) at=698n
meas tran q2 find v(q) at=998n
meas tran q3 find v(q) at=1298n
meas tran q4 find v(q) at=1598n
meas tran q5 find v(q) at=1898n
let vhalf = 0.5 * v(vdd)[0]
let decision_errors = (q0 < vhalf) + (q1 > vhalf) + (q2 > vhalf) + (q3 < vhalf) + (q4 > vhalf) + (q5 < vhalf)
echo "decision_errors = $&decision_errors"

* ---- Load on vin after calibration -----------------------------------------
* sample, share and en low, vin at 0 V as the RF line sits: the capacitance
* that refdiv and mux leave on the line at 6 GHz.
alter Vsmp dc = 0
alter Vshr dc = 0
alter Ven dc = 0
alter Vlev dc = 0
alter Vlev ac = 1
ac lin 1 6e9 6e9
let yin = -i(Vlev) / v(vin)
let vin_off_ff = imag(yin) / (2 * pi * 6e9) * 1e15
echo "vin_off_ff = $&vin_off_ff"
.endc

.end
