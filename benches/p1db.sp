p1db bench of lilstep, reference state at 2 GHz
* ============================================================================
* p1db.sp  Input 1 dB compression of the reference state
* ============================================================================

.include ../cells/core.spice

* ----------------------------------------------------------------------------
* Source and ports
* ----------------------------------------------------------------------------

* The control block sets these by alterparam.
.param pin_first = -10
.param levels    = 26
.param dwell     = 3n
.param fsig      = 2e9

vsupply  vdd      0        dc {vdd}

* The available power rises by 1 dB every dwell, which holds 6 cycles, so
* each step falls on a zero crossing. The first level holds for five
* dwells while the gate and well bias settle.
bsig     sig      0        v = sqrt(8 * 50 * 1e-3 * pow(10, ({pin_first} + min({levels} - 1,
+ floor(max(0, time - 4 * {dwell}) / {dwell}))) / 10)) * sin(2 * pi * {fsig} * time)
rsig     sig      port1    50

* The bond wires carry 0.50 ohm, the loss of 0.4 nH at a Q of 30 at 6 GHz.
lbondin  port1    bondin   0.4n
rbondin  bondin   rfin     0.5
rbondout rfout    bondout  0.5
lbondout bondout  port2    0.4n
rload    port2    0        50

* ----------------------------------------------------------------------------
* Core in the reference state, trims at the middle code
* ----------------------------------------------------------------------------

xcore rfin rfout en0p25 en0p5 en1 en2 en4 en8 en16a en16b
+ t4_0 t4_1 t4_2 t4_3 t4_4 t8_0 t8_1 t8_2 t8_3 t8_4
+ t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 t16b_0 t16b_1 t16b_2 t16b_3 t16b_4
+ vdd 0 core

vlow     low      0        dc 0
vhigh    high     0        dc {vdd}
ren0p25  low      en0p25   1k
ren0p5   low      en0p5    1k
ren1     low      en1      1k
ren2     low      en2      1k
ren4     low      en4      1k
ren8     low      en8      1k
ren16a   low      en16a    1k
ren16b   low      en16b    1k
rt4_0    low      t4_0     1k
rt4_1    low      t4_1     1k
rt4_2    low      t4_2     1k
rt4_3    low      t4_3     1k
rt4_4    high     t4_4     1k
rt8_0    low      t8_0     1k
rt8_1    low      t8_1     1k
rt8_2    low      t8_2     1k
rt8_3    low      t8_3     1k
rt8_4    high     t8_4     1k
rt16a_0  low      t16a_0   1k
rt16a_1  low      t16a_1   1k
rt16a_2  low      t16a_2   1k
rt16a_3  low      t16a_3   1k
rt16a_4  high     t16a_4   1k
rt16b_0  low      t16b_0   1k
rt16b_1  low      t16b_1   1k
rt16b_2  low      t16b_2   1k
rt16b_3  low      t16b_3   1k
rt16b_4  high     t16b_4   1k

* ----------------------------------------------------------------------------
* Load on rfout
* ----------------------------------------------------------------------------

xrefdiv  rfout tap4 tap8 sample share vdd 0 refdiv
xmux     rfout tap4 tap8 sel8 swap muxen inp inn vdd 0 mux
xpreamp  inp inn outp outn pd vdd 0 preamp

rsample  low      sample   1k
rshare   low      share    1k
rsel8    low      sel8     1k
rswap    low      swap     1k
rmuxen   low      muxen    1k
rpd      high     pd       1k

* ----------------------------------------------------------------------------
* Power sweep
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Power steps
let pin_first = -10
let levels    = 26
let dwell     = 3e-9
let fsig      = 2e9
alterparam pin_first = $&pin_first
alterparam levels    = $&levels
alterparam dwell     = $&dwell
alterparam fsig      = $&fsig
reset
let tstop   = dwell * (levels + 4)
tran 10p $&tstop 0 10p

* A run that never started or stopped short leaves reached below tstop,
* and then no figure is printed. reached starts at 0 because a run that
* never started leaves no time vector to read.
let reached = 0
let reached = time[length(time) - 1]
if reached lt tstop * (1 - 1e-6)
  echo "p1db: transient stopped at $&reached s of $&tstop s, no figures"
  quit 1
end
linearize v(port2)

* Fundamental over the last 4 cycles of each step. The window edges sit
* half a sample off the linearized grid, so every window holds as many
* samples.
let powers = const.pin_first + vector(const.levels)
let gains  = vector(const.levels) * 0
let phase  = 2 * pi * const.fsig * time
let k      = 0
while k lt length(powers)
  let stop       = const.dwell * (k + 5) - 5e-12
  let window     = (time gt stop - 4 / const.fsig) * (time lt stop)
  let inphase    = 2 * mean(v(port2) * cos(phase) * window) / mean(window)
  let quadrature = 2 * mean(v(port2) * sin(phase) * window) / mean(window)
  let pout_w     = (inphase ^ 2 + quadrature ^ 2) / (2 * 50)
  let gains[k]   = 10 * log10(pout_w / 1e-3) - powers[k]
  let k          = k + 1
end
print powers gains

* A gain outside +-100 dB, or NaN, which fails both tests, marks a broken
* step, and then no figure is printed.
let usable = (gains gt -100) * (gains lt 100)
if vecmin(usable) eq 0
  echo "p1db: a step gave no usable gain, no figures"
  quit 1
end

* Input level of 1 dB compression, interpolated between steps
let limit = gains[0] - 1
let found = 0
let ip1db = 0
let i     = 1
while i lt length(gains)
  if found eq 0
    if gains[i] lt limit
      let ip1db = powers[i - 1] + (powers[i] - powers[i - 1]) * (gains[i - 1] - limit) / (gains[i - 1] - gains[i])
      let found = 1
    end
  end
  let i = i + 1
end

* A design that does not compress within the sweep reports its top step,
* a lower bound, and says so.
if found eq 0
  echo "no 1 dB compression up to the top step"
  let ip1db = powers[length(powers) - 1]
end
let gain_small = gains[0]
echo "gain_small_db = $&gain_small"
echo "ip1db_dbm = $&ip1db"
.endc

.end
