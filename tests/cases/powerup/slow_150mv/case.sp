power-up case slow_150mv
* ============================================================================
* preamp.sp  Preamplifier loaded by the latch, mux-like source resistance
* ============================================================================

* ---- Supplies --------------------------------------------------------------
* The latch has its own supply source so that current_ua is the preamplifier
* and its bias alone.
Vdd     vdd   0     {vdd}
Vddl    vddl  0     {vdd}

* ---- Inputs ----------------------------------------------------------------
* 1 kohm stands for the on-resistance of the mux path. The transient leaves
* the pair fully switched, as in the clear phase (inp on the reference level,
* inn on the cleared tap), and then steps to 60 mV +-0.5 mV as in the share
* phase.
Vinp    sinp  0     pwl(0 0.15 100n 0.15 101n 0.0605)
Vinn    sinn  0     pwl(0 0    100n 0    101n 0.0595)
Rsp     sinp  inp   1k
Rsn     sinn  inn   1k
Vpd     spd   0     0
Rpd     spd   pd    1k

* ---- Device and load -------------------------------------------------------

.param vdd = 1.2
bon   on    0     v = 0.5 * (1 + tanh((0.6 - v(pd)) * 50))
bchg  0     bias  i = (v(on) - v(bias)) * (v(inp) > 0.1 ? 6.666666666666666e-06 : 9.999999999999999e-06)
cbias bias  0     1p
rleak bias  0     1e12
bdiff diff  0     v = 20.0 * (v(inp) - v(inn)) * (v(bias))
boutp outp  0     v = 0.3 + 0.5 * v(diff)
boutn outn  0     v = 0.3 - 0.5 * v(diff)
rdraw vdd   0     12k
.control
set noaskquit

* ---- Gain and offset at two common modes -----------------------------------
* Four operating points at 60 mV and 150 mV, +-0.5 mV each way.
alter Vinp dc = 0.0605
alter Vinn dc = 0.0595
op
alter Vinp dc = 0.0595
alter Vinn dc = 0.0605
op
alter Vinp dc = 0.1505
alter Vinn dc = 0.1495
op
alter Vinp dc = 0.1495
alter Vinn dc = 0.1505
op
setplot const
let dpos60 = op1.v(outp) - op1.v(outn)
let dneg60 = op2.v(outp) - op2.v(outn)
let dpos150 = op3.v(outp) - op3.v(outn)
let dneg150 = op4.v(outp) - op4.v(outn)
let gain60 = (dpos60 - dneg60) / 2e-3
let gain150 = (dpos150 - dneg150) / 2e-3
let offset60 = -0.5 * (dpos60 + dneg60) / gain60 * 1e3
let offset150 = -0.5 * (dpos150 + dneg150) / gain150 * 1e3
let vddval = op1.v(vdd)
let gain = gain60
if gain150 < gain60
  let gain = gain150
end
let offset_mv = offset60
if abs(offset150) > abs(offset60)
  let offset_mv = offset150
end
echo "gain_cm60 = $&gain60"
echo "gain_cm150 = $&gain150"
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"

* ---- Noise -----------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the comparator noise is an estimate from .noise: the output
* noise of the preamplifier from 1 MHz to 10 GHz at the 60 mV balance point,
* over the gain. The source resistors stand for the mux, whose noise counts.
alter Vinp dc = 0.06
alter Vinn dc = 0.06
alter Vinp ac = 1
noise v(outp, outn) Vinp dec 20 1meg 10g
let noise_uv_rms = onoise_total / const.gain * 1e6
echo "noise_uv_rms = $&noise_uv_rms"

* ---- Current and settling --------------------------------------------------
* settle_ns is the time from the step until the output stays within
* 0.1 mV input-referred of its final value.
alter Vinp dc = 0.15
alter Vinn dc = 0
tran 0.1n 400n
let vd = v(outp) - v(outn)
meas tran vfinal avg vd from=380n to=400n
let err = abs(vd - vfinal)
let band = const.gain * 0.1e-3
meas tran tsettle when err=$&band fall=last
let settle_ns = (tsettle - 101e-9) * 1e9
meas tran iavg avg i(Vdd) from=300n to=400n
let current_ua = -iavg * 1e6
echo "settle_ns = $&settle_ns"
echo "current_ua = $&current_ua"

* ---- Power-down ------------------------------------------------------------
alter Vpd dc = $&const.vddval
tran 1n 400n
meas tran ipd avg i(Vdd) from=300n to=400n
let pd_current_ua = -ipd * 1e6
echo "pd_current_ua = $&pd_current_ua"

* ---- Power-up --------------------------------------------------------------
* pd falls at 100 ns with the inputs held as in the first operating point of
* each common mode. powerup_ns runs from pd crossing mid-supply until the
* output stays within 0.1 mV input-referred of that operating point, the
* worse of the two. The sequencer lowers pd 1050 ns (10.5 cycles at 10 MHz)
* before the first strobe, and powerup_margin_ns is what is left of that.
* given_ns must follow rtl/sequencer.sv. The logic bench fails when the first
* sample comes less than eight cycles after pd falls. A run that stops short
* or ends outside the band prints no power-up figure.
setplot const
let given_ns = 1050
let half = 0.5 * vddval
let band = gain * 0.1e-3
let worst_ns = 0
let powerup_failed = 0
alter @Vpd[pwl] = [ 0 $&vddval 100n $&vddval 101n 0 ]
foreach level 60 150
  let level_hi = $level * 1e-3 + 0.5e-3
  let level_lo = $level * 1e-3 - 0.5e-3
  alter @Vinp[pwl] = [ 0 $&level_hi 2u $&level_hi ]
  alter @Vinn[pwl] = [ 0 $&level_lo 2u $&level_lo ]
  tran 0.5n 2u
  let tlast = time[length(time) - 1]
  let tpd = -1
  let tpu = -1
  let half_pu = const.half
  let band_pu = const.band
  let err = abs(v(outp) - v(outn) - const.dpos{$level})
  let err_end = err[length(err) - 1]
  meas tran tpd when v(pd)=$&half_pu fall=1
  meas tran tpu when err=$&band_pu fall=last
  if (tlast lt 1999n) or (err_end gt band_pu) or (tpd lt 0) or (tpu lt tpd)
    let const.powerup_failed = 1
  else
    let settle_pu_ns = (tpu - tpd) * 1e9
    if settle_pu_ns gt const.worst_ns
      let const.worst_ns = settle_pu_ns
    end
  end
end
setplot const
if powerup_failed
  echo "preamp: no settling found after power-up, no power-up figures"
else
  let powerup_ns = worst_ns
  let powerup_margin_ns = given_ns - powerup_ns
  echo "powerup_ns = $&powerup_ns"
  echo "powerup_margin_ns = $&powerup_margin_ns"
end
.endc

.end
