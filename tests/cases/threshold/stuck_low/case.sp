threshold search case stuck_low
* ============================================================================
* threshold.sp  Comparator threshold from refdiv through the latch
* ============================================================================

* ---- Supply ----------------------------------------------------------------
Vdd     vdd   0     {vdd}

* ---- Calibration level -----------------------------------------------------
* vin stands for rfout behind about 30 ohm of core output resistance. Each
* decision samples the 0.15 V reference level and then, as the core is set to
* the pad alone, steps vin to the ideal tap plus a pad error. The control
* block rewrites this source for every step of the search.
Vlev    slev  0     dc 0.15
Rlev    slev  vin   30

* ---- Sequencer outputs -----------------------------------------------------
* Eight decisions of three 100 ns cycles from t0 = 100 ns + 300 ns x k. sample
* is high for the first 50 ns, share from t0 + 100 ns and strobe from
* t0 + 250 ns to t0 + 300 ns. Edges are 1 ns, from 1 kohm.
*   k   swap  pad error     role
*   0   0     +5 mV         sets comp 1 (keep)
*   1   0     search a      order 1 after a kept bit
*   2   0     -5 mV         sets comp 0 (clear)
*   3   0     search b      order 1 after a cleared bit
*   4   1     +5 mV         sets comp 0 (keep)
*   5   1     search c      order 2 after a kept bit
*   6   1     -5 mV         sets comp 1 (clear)
*   7   1     search d      order 2 after a cleared bit
Vsmp    ssmp  0     pwl(0 0 100n 0 101n {vdd} 150n {vdd} 151n 0 400n 0 401n {vdd} 450n {vdd} 451n 0
+                       700n 0 701n {vdd} 750n {vdd} 751n 0 1000n 0 1001n {vdd} 1050n {vdd} 1051n 0
+                       1300n 0 1301n {vdd} 1350n {vdd} 1351n 0 1600n 0 1601n {vdd} 1650n {vdd} 1651n 0
+                       1900n 0 1901n {vdd} 1950n {vdd} 1951n 0 2200n 0 2201n {vdd} 2250n {vdd} 2251n 0)
Vshr    sshr  0     pwl(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 700n {vdd} 701n 0
+                       800n 0 801n {vdd} 1000n {vdd} 1001n 0 1100n 0 1101n {vdd} 1300n {vdd} 1301n 0
+                       1400n 0 1401n {vdd} 1600n {vdd} 1601n 0 1700n 0 1701n {vdd} 1900n {vdd} 1901n 0
+                       2000n 0 2001n {vdd} 2200n {vdd} 2201n 0 2300n 0 2301n {vdd} 2500n {vdd} 2501n 0)
Vstb    sstb  0     pwl(0 0 350n 0 351n {vdd} 400n {vdd} 401n 0 650n 0 651n {vdd} 700n {vdd} 701n 0
+                       950n 0 951n {vdd} 1000n {vdd} 1001n 0 1250n 0 1251n {vdd} 1300n {vdd} 1301n 0
+                       1550n 0 1551n {vdd} 1600n {vdd} 1601n 0 1850n 0 1851n {vdd} 1900n {vdd} 1901n 0
+                       2150n 0 2151n {vdd} 2200n {vdd} 2201n 0 2450n 0 2451n {vdd} 2500n {vdd} 2501n 0)
Vswp    sswp  0     pwl(0 0 1300n 0 1301n {vdd})
Vsel    ssel  0     {vdd}
Ven     sen   0     {vdd}
Vpd     spd   0     0
Rsmp    ssmp  sample 1k
Rshr    sshr  share  1k
Rstb    sstb  strobe 1k
Rswp    sswp  swap   1k
Rsel    ssel  sel8   1k
Ren     sen   en     1k
Rpd     spd   pd     1k

* ---- Reference divider, mux, preamp and latch ------------------------------

.param vdd = 1.2
vtap  tap8  0  dc 0.05954444601450104
bdiff diff  0  v = (v(swap) > 0.6 ? v(tap8) - v(vin) : v(vin) - v(tap8)) - 0.0 - 0.0 * (v(q) > 0.6 ? 1 : -1)
vq q 0 dc 0
.control
set noaskquit
save vdd vin tap8 q

* ---- Search ----------------------------------------------------------------
* Four bisections run side by side, one per order and prior decision. A pad
* error above the threshold keeps the bit: q high in order 1, low in order 2.
let v0     = 0.15
let ideal  = v0 * 10^(-8.025/20)
let prime  = 5e-3
let range  = 3e-3
let lo     = vector(4) * 0 - range
let hi     = vector(4) * 0 + range
let keep   = vector(4) * 0
let steps  = 11
let failed = 0
let pass   = 0
while pass lt steps
  let err = (lo + hi) / 2
  let va  = ideal + err[0]
  let vb  = ideal + err[1]
  let vc  = ideal + err[2]
  let vd  = ideal + err[3]
  let vp  = ideal + prime
  let vm  = ideal - prime
  alter @Vlev[pwl] = [ 0 $&v0 200n $&v0 201n $&vp 400n $&vp 401n $&v0 500n $&v0 501n $&va 700n $&va 701n $&v0 800n $&v0 801n $&vm 1000n $&vm 1001n $&v0 1100n $&v0 1101n $&vb 1300n $&vb 1301n $&v0 1400n $&v0 1401n $&vp 1600n $&vp 1601n $&v0 1700n $&v0 1701n $&vc 1900n $&vc 1901n $&v0 2000n $&v0 2001n $&vm 2200n $&vm 2201n $&v0 2300n $&v0 2301n $&vd 2500n $&vd 2501n $&v0 ]
  tran 0.2n 2520n
  let tlast = time[length(time) - 1]
  if tlast lt 2519n
    let failed = 1
    break
  end
  meas tran qp0 find v(q) at=398n
  meas tran qa  find v(q) at=698n
  meas tran qp1 find v(q) at=998n
  meas tran qb  find v(q) at=1298n
  meas tran qp2 find v(q) at=1598n
  meas tran qc  find v(q) at=1898n
  meas tran qp3 find v(q) at=2198n
  meas tran qd  find v(q) at=2498n
  let vhalf = 0.5 * v(vdd)[0]
  let primes_wrong = (qp0 lt vhalf) + (qp1 gt vhalf) + (qp2 gt vhalf) + (qp3 lt vhalf)
  if primes_wrong gt 0
    let failed = 1
    break
  end
  let keep[0] = qa gt vhalf
  let keep[1] = qb gt vhalf
  let keep[2] = qc lt vhalf
  let keep[3] = qd lt vhalf
  let hi = keep * err + (1 - keep) * hi
  let lo = keep * lo + (1 - keep) * err
  let pass = pass + 1
end

* ---- Figures ---------------------------------------------------------------
* A search that ends at its range never saw the decision change, so it
* prints nothing.
let found = (lo + hi) / 2 * 1e3
let edge  = range * 1e3 - 2 * range / 2^steps * 1e3
let stuck = (abs(found[0]) gt edge) + (abs(found[1]) gt edge) + (abs(found[2]) gt edge) + (abs(found[3]) gt edge)
if failed gt 0
  echo "threshold: a transient or a priming decision failed, no figures"
else
  if stuck gt 0
    echo "threshold: a search ended at its range, no figures"
  else
    let after_keep  = (found[0] + found[2]) / 2
    let after_clear = (found[1] + found[3]) / 2
    let threshold_mv = after_keep
    if abs(after_clear) gt abs(after_keep)
      let threshold_mv = after_clear
    end
    let offset_mv     = (found[0] + found[1] - found[2] - found[3]) / 4
    let hysteresis_mv = after_clear - after_keep
    let order1_mv     = (found[0] + found[1]) / 2
    let order2_mv     = (found[2] + found[3]) / 2
    echo "threshold_after_keep_mv = $&after_keep"
    echo "threshold_after_clear_mv = $&after_clear"
    echo "threshold_mv = $&threshold_mv"
    echo "order1_mv = $&order1_mv"
    echo "order2_mv = $&order2_mv"
    echo "offset_mv = $&offset_mv"
    echo "hysteresis_mv = $&hysteresis_mv"
  end
end
.endc
.end
