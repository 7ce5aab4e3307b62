calibrate bench of lilstep, whole circuit with the sequencer in d_cosim
* ============================================================================
* calibrate.sp  Whole-circuit start-up calibration and pad check
* ============================================================================

.include ../cells/core.spice
.include ../cells/lilstep.spice

.param trst  = 1.025u
.param tdone = 17u
.param tstep = 1.5u

* ---- Supply, level and ports -------------------------------------------------
vsupply  vdd      0      dc {vdd}
vlevel   level    0      dc 0.4
rsource  level    rfin   50
rload    rfout    0      50

* ---- Clock and reset ---------------------------------------------------------
* The clock and reset reach the sequencer through 100 ohm and 1 ns edges.
vclock   clock_s  0      pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock   clock_s  clock_a 100
cclock   clock_a  0      20f
vreset   reset_s  0      pwl(0 0 {trst} 0 {trst+1n} {vdd})
rreset   reset_s  reset_a 100
vcorr    corr_a   0      0

* Attenuation after done: reference, p16a alone, p16b alone, p8 alone,
* p4 alone, each held for tstep. Bit 6 drives both 16 dB halves, so the
* bench masks one half in the digital domain to see the other alone.
vatt4    att4_a   0      pwl(0 0 {tdone+4*tstep} 0 {tdone+4*tstep+1n} {vdd})
vatt5    att5_a   0      pwl(0 0 {tdone+3*tstep} 0 {tdone+3*tstep+1n} {vdd} {tdone+4*tstep} {vdd} {tdone+4*tstep+1n} 0)
vatt6    att6_a   0      pwl(0 0 {tdone+tstep} 0 {tdone+tstep+1n} {vdd} {tdone+3*tstep} {vdd} {tdone+3*tstep+1n} 0)
vmaska   maska_a  0      pwl(0 {vdd} {tdone+2*tstep} {vdd} {tdone+2*tstep+1n} 0)
vmaskb   maskb_a  0      pwl(0 {vdd} {tdone+tstep} {vdd} {tdone+tstep+1n} 0 {tdone+2*tstep} 0 {tdone+2*tstep+1n} {vdd})
vzero    zero_a   0      dc 0

* ---- Sequencer -----------------------------------------------------------------
ain      [clock_a reset_a comp corr_a zero_a zero_a zero_a zero_a att4_a att5_a att6_a maska_a maskb_a]
+        [clk rst_n compd corr_en a0 a1 a2 a3 a4 a5 a6 keepa keepb] to_logic
aseq     [clk rst_n compd corr_en a0 a1 a2 a3 a4 a5 a6]
+        [e0 e1 e2 e3 e4 e5 e6 e7 sampled shared sel8d swapd muxend strobed pdd doned faild
+         c4_0 c4_1 c4_2 c4_3 c4_4 c8_0 c8_1 c8_2 c8_3 c8_4
+         c16a_0 c16a_1 c16a_2 c16a_3 c16a_4 c16b_0 c16b_1 c16b_2 c16b_3 c16b_4] sequencer
agatea   [e6 keepa] e6m and_gate
agateb   [e7 keepb] e7m and_gate
aout     [e0 e1 e2 e3 e4 e5 e6m e7m sampled shared sel8d swapd muxend strobed pdd doned faild
+         c4_0 c4_1 c4_2 c4_3 c4_4 c8_0 c8_1 c8_2 c8_3 c8_4
+         c16a_0 c16a_1 c16a_2 c16a_3 c16a_4 c16b_0 c16b_1 c16b_2 c16b_3 c16b_4]
+        [d_en0p25 d_en0p5 d_en1 d_en2 d_en4 d_en8 d_en16a d_en16b d_sample d_share d_sel8 d_swap
+         d_muxen d_strobe d_pd done fail
+         d_t4_0 d_t4_1 d_t4_2 d_t4_3 d_t4_4 d_t8_0 d_t8_1 d_t8_2 d_t8_3 d_t8_4
+         d_t16a_0 d_t16a_1 d_t16a_2 d_t16a_3 d_t16a_4 d_t16b_0 d_t16b_1 d_t16b_2 d_t16b_3 d_t16b_4] to_analog

* ---- Output drivers ------------------------------------------------------------
* 1 kohm stands for the output resistance of a small standard cell.
rd_en0p25 d_en0p25 en0p25 1k
rd_en0p5  d_en0p5  en0p5  1k
rd_en1    d_en1    en1    1k
rd_en2    d_en2    en2    1k
rd_en4    d_en4    en4    1k
rd_en8    d_en8    en8    1k
rd_en16a  d_en16a  en16a  1k
rd_en16b  d_en16b  en16b  1k
rd_sample d_sample sample 1k
rd_share  d_share  share  1k
rd_sel8   d_sel8   sel8   1k
rd_swap   d_swap   swap   1k
rd_muxen  d_muxen  muxen  1k
rd_strobe d_strobe strobe 1k
rd_pd     d_pd     pd     1k
rd_t4_0   d_t4_0   t4_0   1k
rd_t4_1   d_t4_1   t4_1   1k
rd_t4_2   d_t4_2   t4_2   1k
rd_t4_3   d_t4_3   t4_3   1k
rd_t4_4   d_t4_4   t4_4   1k
rd_t8_0   d_t8_0   t8_0   1k
rd_t8_1   d_t8_1   t8_1   1k
rd_t8_2   d_t8_2   t8_2   1k
rd_t8_3   d_t8_3   t8_3   1k
rd_t8_4   d_t8_4   t8_4   1k
rd_t16a_0 d_t16a_0 t16a_0 1k
rd_t16a_1 d_t16a_1 t16a_1 1k
rd_t16a_2 d_t16a_2 t16a_2 1k
rd_t16a_3 d_t16a_3 t16a_3 1k
rd_t16a_4 d_t16a_4 t16a_4 1k
rd_t16b_0 d_t16b_0 t16b_0 1k
rd_t16b_1 d_t16b_1 t16b_1 1k
rd_t16b_2 d_t16b_2 t16b_2 1k
rd_t16b_3 d_t16b_3 t16b_3 1k
rd_t16b_4 d_t16b_4 t16b_4 1k

.model to_logic  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n
.model and_gate  d_and rise_delay=1n fall_delay=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* ---- Circuit -------------------------------------------------------------------
xdut     rfin rfout en0p25 en0p5 en1 en2 en4 en8 en16a en16b
+        t4_0 t4_1 t4_2 t4_3 t4_4 t8_0 t8_1 t8_2 t8_3 t8_4
+        t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 t16b_0 t16b_1 t16b_2 t16b_3 t16b_4
+        sample share sel8 swap muxen strobe pd comp vdd 0 lilstep

* ---- Run -------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(rfout) v(xdut.tap4) v(xdut.tap8) i(vsupply) v(sample) v(strobe) v(comp) v(done) v(fail)
+ v(t4_0) v(t4_1) v(t4_2) v(t4_3) v(t4_4) v(t8_0) v(t8_1) v(t8_2) v(t8_3) v(t8_4)
+ v(t16a_0) v(t16a_1) v(t16a_2) v(t16a_3) v(t16a_4) v(t16b_0) v(t16b_1) v(t16b_2) v(t16b_3) v(t16b_4)
tran 0.5n 24.6u

meas tran vdd_v find v(vdd) at=1u
let half = 0.5 * vdd_v

* ---- Calibration time and current ----------------------------------------------
meas tran tdone_s when v(done)=$&half rise=1
let cal_cycles = ceil((tdone_s - 1.025u) / 100n)
meas tran supply_a avg i(vsupply) from=1.025u to=$&tdone_s
let supply_ua = -supply_a * 1e6

* ---- Taps with the mux selecting each ------------------------------------------
* Decision 1 is the first of p16a (tap8), decision 31 the first of p4 (tap4).
* The sampled level is read at the fall of sample, the tap just before the
* strobe. The pad sits at its trial code then, so the tap includes the
* port's pull toward rfout, which the taps bench removes by holding vin at
* the ideal tap.
meas tran t_s8 when v(sample)=$&half fall=1
meas tran t_b8 when v(strobe)=$&half rise=1
meas tran t_s4 when v(sample)=$&half fall=31
meas tran t_b4 when v(strobe)=$&half rise=31
let t_r8 = t_s8 - 1n
let t_r4 = t_s4 - 1n
let t_h8 = t_b8 - 1n
let t_h4 = t_b4 - 1n
meas tran vref8 find v(rfout) at=$&t_r8
meas tran vref4 find v(rfout) at=$&t_r4
meas tran tap8_v find v(xdut.tap8) at=$&t_h8
meas tran tap4_v find v(xdut.tap4) at=$&t_h4
let tap8_error_db = 20 * log10(tap8_v / vref8) + 8.025
let tap4_error_db = 20 * log10(tap4_v / vref4) + 4.025

* ---- Codes of each search ------------------------------------------------------
* The last trial of a search has bit 0 set, and the decision that follows
* keeps it or clears it. comp keeps the bit when high with swap low, and
* when low with swap high.
let search = 0
foreach pad 16a 16b 8 4
  foreach order 0 1
    let n = 5 * (search + 1)
    meas tran t_last when v(strobe)=$&half rise=$&n
    let t_q = t_last + 40n
    meas tran q_last find v(comp) at=$&t_q
    meas tran bit0 find v(t{$pad}_0) at=$&t_last
    meas tran bit1 find v(t{$pad}_1) at=$&t_last
    meas tran bit2 find v(t{$pad}_2) at=$&t_last
    meas tran bit3 find v(t{$pad}_3) at=$&t_last
    meas tran bit4 find v(t{$pad}_4) at=$&t_last
    let trial = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half) + 16*(bit4 gt half)
    let keep = (q_last gt half)
    if $order eq 1
      let keep = 1 - keep
    end
    let code = trial - 1 + keep
    echo "code_p{$pad}_order{$order} = $&code"
    let search = search + 1
  end
end

* ---- Final codes and fail ------------------------------------------------------
foreach pad 16a 16b 8 4
  meas tran bit0 find v(t{$pad}_0) at=16u
  meas tran bit1 find v(t{$pad}_1) at=16u
  meas tran bit2 find v(t{$pad}_2) at=16u
  meas tran bit3 find v(t{$pad}_3) at=16u
  meas tran bit4 find v(t{$pad}_4) at=16u
  let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half) + 16*(bit4 gt half)
  echo "code_p{$pad} = $&code"
end
meas tran fail_v find v(fail) at=16u
let fail = (fail_v gt half)

* ---- Pads alone against the reference state, calibration level -----------------
meas tran v_ref  avg v(rfout) from=18.0u to=18.5u
meas tran v_16a  avg v(rfout) from=19.5u to=20.0u
meas tran v_16b  avg v(rfout) from=21.0u to=21.5u
meas tran v_8    avg v(rfout) from=22.5u to=23.0u
meas tran v_4    avg v(rfout) from=24.0u to=24.5u
let err_p16a_db = 20*log10(v_ref/v_16a) - 8
let err_p16b_db = 20*log10(v_ref/v_16b) - 8
let err_p8_db   = 20*log10(v_ref/v_8) - 8
let err_p4_db   = 20*log10(v_ref/v_4) - 4
let pad_error_db = max(max(abs(err_p16a_db), abs(err_p16b_db)), max(abs(err_p8_db), abs(err_p4_db)))

echo "cal_cycles = $&cal_cycles"
echo "pad_error_db = $&pad_error_db"
echo "err_p16a_db = $&err_p16a_db"
echo "err_p16b_db = $&err_p16b_db"
echo "err_p8_db = $&err_p8_db"
echo "err_p4_db = $&err_p4_db"
echo "tap4_error_db = $&tap4_error_db"
echo "tap8_error_db = $&tap8_error_db"
echo "supply_ua = $&supply_ua"
echo "fail = $&fail"
.endc

.end
