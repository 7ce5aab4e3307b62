taps: held taps of the reference divider with the mux selecting them, and comparator decisions
* ============================================================================
* taps.sp  Reference divider, mux, preamp and latch through ten decisions
* ============================================================================

* ---- Supply ----------------------------------------------------------------
Vdd     vdd   0     {vdd}

* ---- Calibration level and sequencer outputs -------------------------------
* vin stands for rfout behind about 30 ohm of core output resistance. One
* decision takes three 100 ns cycles from t0 = 100 ns + 300 ns x decision:
* sample high for the first 50 ns, share from t0 + 100 ns, strobe from
* t0 + 250 ns, both falling at t0 + 300 ns as the next sample rises. sel8
* and swap change at t0. The share phase holds vin at the ideal tap for the
* readings, and 1 mV beside it for the decisions (q after the strobe).
*   decision level  tap  swap  vin (V)    q
*   0        0.15   8    0     0.059544   reading
*   1        0.15   8    0     0.060544   1
*   2        0.15   8    1     0.060544   0
*   3        0.15   4    0     0.094372   reading
*   4        0.15   4    0     0.093372   0
*   5        0.15   4    1     0.093372   1
*   6        0.13   8    1     0.051605   reading
*   7        0.13   8    0     0.050605   0
*   8        0.13   4    1     0.081789   reading
*   9        0.13   4    1     0.082789   0
Vlev    slev  0     pwl(0n 0.15 200n 0.15 201n 0.059544 400n 0.059544 401n 0.15 500n 0.15
+                       501n 0.060544 700n 0.060544 701n 0.15 800n 0.15 801n 0.060544
+                       1000n 0.060544 1001n 0.15 1100n 0.15 1101n 0.094372 1300n 0.094372
+                       1301n 0.15 1400n 0.15 1401n 0.093372 1600n 0.093372 1601n 0.15 1700n 0.15
+                       1701n 0.093372 1900n 0.093372 1901n 0.13 2000n 0.13 2001n 0.051605
+                       2200n 0.051605 2201n 0.13 2300n 0.13 2301n 0.050605 2500n 0.050605
+                       2501n 0.13 2600n 0.13 2601n 0.081789 2800n 0.081789 2801n 0.13 2900n 0.13
+                       2901n 0.082789 3100n 0.082789 3101n 0.13)
Vsmp    ssmp  0     pwl(0n 0 100n 0 101n {vdd} 150n {vdd} 151n 0 400n 0 401n {vdd} 450n {vdd}
+                       451n 0 700n 0 701n {vdd} 750n {vdd} 751n 0 1000n 0 1001n {vdd}
+                       1050n {vdd} 1051n 0 1300n 0 1301n {vdd} 1350n {vdd} 1351n 0 1600n 0
+                       1601n {vdd} 1650n {vdd} 1651n 0 1900n 0 1901n {vdd} 1950n {vdd} 1951n 0
+                       2200n 0 2201n {vdd} 2250n {vdd} 2251n 0 2500n 0 2501n {vdd} 2550n {vdd}
+                       2551n 0 2800n 0 2801n {vdd} 2850n {vdd} 2851n 0)
Vshr    sshr  0     pwl(0n 0 200n 0 201n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 700n {vdd}
+                       701n 0 800n 0 801n {vdd} 1000n {vdd} 1001n 0 1100n 0 1101n {vdd}
+                       1300n {vdd} 1301n 0 1400n 0 1401n {vdd} 1600n {vdd} 1601n 0 1700n 0
+                       1701n {vdd} 1900n {vdd} 1901n 0 2000n 0 2001n {vdd} 2200n {vdd} 2201n 0
+                       2300n 0 2301n {vdd} 2500n {vdd} 2501n 0 2600n 0 2601n {vdd} 2800n {vdd}
+                       2801n 0 2900n 0 2901n {vdd} 3100n {vdd} 3101n 0)
Vstb    sstb  0     pwl(0n 0 350n 0 351n {vdd} 400n {vdd} 401n 0 650n 0 651n {vdd} 700n {vdd}
+                       701n 0 950n 0 951n {vdd} 1000n {vdd} 1001n 0 1250n 0 1251n {vdd}
+                       1300n {vdd} 1301n 0 1550n 0 1551n {vdd} 1600n {vdd} 1601n 0 1850n 0
+                       1851n {vdd} 1900n {vdd} 1901n 0 2150n 0 2151n {vdd} 2200n {vdd} 2201n 0
+                       2450n 0 2451n {vdd} 2500n {vdd} 2501n 0 2750n 0 2751n {vdd} 2800n {vdd}
+                       2801n 0 3050n 0 3051n {vdd} 3100n {vdd} 3101n 0)
Vsel    ssel  0     pwl(0n {vdd} 1000n {vdd} 1001n 0 1900n 0 1901n {vdd} 2500n {vdd} 2501n 0)
Vswp    sswp  0     pwl(0n 0 700n 0 701n {vdd} 1000n {vdd} 1001n 0 1600n 0 1601n {vdd}
+                       2200n {vdd} 2201n 0 2500n 0 2501n {vdd})
Ven     sen   0     {vdd}
Vpd     spd   0     0
Rsmp    ssmp  sample 1k
Rshr    sshr  share  1k
Rstb    sstb  strobe 1k
Rsel    ssel  sel8   1k
Rswp    sswp  swap   1k
Ren     sen   en     1k
Rpd     spd   pd     1k
Rlev    slev  vin    30

* ---- Reference divider, mux, preamp and latch ------------------------------
Xref    vin   tap4  tap8  sample share vdd  0     refdiv
Xmux    vin   tap4  tap8  sel8  swap  en    inp   inn   vdd   0     mux
Xpre    inp   inn   outp  outn  pd    vdd   0     preamp
Xlat    outp  outn  strobe q    qb    vdd   0     latch

.control
set noaskquit
save vdd vin tap4 tap8 q
tran 0.2n 3120n
let tlast = time[length(time) - 1]
if tlast lt 3119n
  echo "taps: the transient stopped at $&tlast s, no figures"
  quit 1
end

* ---- Held taps -------------------------------------------------------------
* vin is read 1 ns before sample falls, the tap 1 ns before the strobe, with
* vin at the ideal tap so that the port's pull toward vin is nil.
let r8 = 10^(-8.025/20)
let r4 = 10^(-4.025/20)
meas tran vh0 find v(vin) at=149n
meas tran vh3 find v(vin) at=1049n
meas tran vh6 find v(vin) at=1949n
meas tran vh8 find v(vin) at=2549n
meas tran t0 find v(tap8) at=349n
meas tran t3 find v(tap4) at=1249n
meas tran t6 find v(tap8) at=2149n
meas tran t8 find v(tap4) at=2749n
let tap8_error_db_150mv = 20 * log10(t0 / (r8 * vh0))
let tap4_error_db_150mv = 20 * log10(t3 / (r4 * vh3))
let tap8_error_db_130mv = 20 * log10(t6 / (r8 * vh6))
let tap4_error_db_130mv = 20 * log10(t8 / (r4 * vh8))
let tap_error_db = tap8_error_db_150mv
if abs(tap4_error_db_150mv) gt abs(tap_error_db)
  let tap_error_db = tap4_error_db_150mv
end
if abs(tap8_error_db_130mv) gt abs(tap_error_db)
  let tap_error_db = tap8_error_db_130mv
end
if abs(tap4_error_db_130mv) gt abs(tap_error_db)
  let tap_error_db = tap4_error_db_130mv
end
echo "tap8_error_db_150mv = $&tap8_error_db_150mv"
echo "tap4_error_db_150mv = $&tap4_error_db_150mv"
echo "tap8_error_db_130mv = $&tap8_error_db_130mv"
echo "tap4_error_db_130mv = $&tap4_error_db_130mv"
echo "tap_error_db = $&tap_error_db"

* ---- Decisions -------------------------------------------------------------
meas tran q1 find v(q) at=698n
meas tran q2 find v(q) at=998n
meas tran q4 find v(q) at=1598n
meas tran q5 find v(q) at=1898n
meas tran q7 find v(q) at=2498n
meas tran q9 find v(q) at=3098n
let vhalf = 0.5 * v(vdd)[0]
let decision_errors = (q1 lt vhalf) + (q2 gt vhalf) + (q4 gt vhalf) + (q5 lt vhalf) + (q7 gt vhalf) + (q9 gt vhalf)
echo "decision_errors = $&decision_errors"

* ---- Load on vin after calibration -----------------------------------------
* sample, share and en low, vin at 0 V as the RF line sits: the capacitance
* that refdiv and mux leave on the line at 6 GHz.
alter Vsmp dc = 0
alter Vshr dc = 0
alter Ven dc = 0
alter Vlev dc = 0
alter Vlev ac = 1
save vlev#branch
ac lin 1 6e9 6e9
let yin = -i(Vlev) / v(vin)
let vin_off_ff = imag(yin) / (2 * pi * 6e9) * 1e15
echo "vin_off_ff = $&vin_off_ff"
.endc

.end
