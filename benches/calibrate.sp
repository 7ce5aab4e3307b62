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
+        [en0p25 en0p5 en1 en2 en4 en8 en16a en16b sample share sel8 swap muxen strobe pd done fail
+         t4_0 t4_1 t4_2 t4_3 t4_4 t8_0 t8_1 t8_2 t8_3 t8_4
+         t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 t16b_0 t16b_1 t16b_2 t16b_3 t16b_4] to_analog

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
save v(rfout) v(xdut.tap4) v(xdut.tap8) i(vsupply) v(sample) v(strobe) v(done) v(fail)
+ v(t4_0) v(t4_1) v(t4_2) v(t4_3) v(t4_4) v(t8_0) v(t8_1) v(t8_2) v(t8_3) v(t8_4)
+ v(t16a_0) v(t16a_1) v(t16a_2) v(t16a_3) v(t16a_4) v(t16b_0) v(t16b_1) v(t16b_2) v(t16b_3) v(t16b_4)
tran 0.5n 24.6u

* Calibration time and current
meas tran tdone_s when v(done)=0.6 rise=1
let cal_cycles = ceil((tdone_s - 1.025u) / 100n)
meas tran supply_a avg i(vsupply) from=1.025u to=tdone_s
let supply_ua = -supply_a * 1e6

* Taps at the first decision
meas tran vref_held find v(rfout) when v(sample)=0.6 fall=1
meas tran tap4_held find v(xdut.tap4) when v(strobe)=0.6 rise=1
meas tran tap8_held find v(xdut.tap8) when v(strobe)=0.6 rise=1
let tap4_error_db = 20*log10(tap4_held/vref_held) + 4.025
let tap8_error_db = 20*log10(tap8_held/vref_held) + 8.025

* Pads alone against the reference state, calibration level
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

* Codes and fail at the end
meas tran b4_0 find v(t4_0) at=24.5u
meas tran b4_1 find v(t4_1) at=24.5u
meas tran b4_2 find v(t4_2) at=24.5u
meas tran b4_3 find v(t4_3) at=24.5u
meas tran b4_4 find v(t4_4) at=24.5u
meas tran b8_0 find v(t8_0) at=24.5u
meas tran b8_1 find v(t8_1) at=24.5u
meas tran b8_2 find v(t8_2) at=24.5u
meas tran b8_3 find v(t8_3) at=24.5u
meas tran b8_4 find v(t8_4) at=24.5u
meas tran b16a_0 find v(t16a_0) at=24.5u
meas tran b16a_1 find v(t16a_1) at=24.5u
meas tran b16a_2 find v(t16a_2) at=24.5u
meas tran b16a_3 find v(t16a_3) at=24.5u
meas tran b16a_4 find v(t16a_4) at=24.5u
meas tran b16b_0 find v(t16b_0) at=24.5u
meas tran b16b_1 find v(t16b_1) at=24.5u
meas tran b16b_2 find v(t16b_2) at=24.5u
meas tran b16b_3 find v(t16b_3) at=24.5u
meas tran b16b_4 find v(t16b_4) at=24.5u
meas tran fail_v find v(fail) at=24.5u
let half = 0.5*vdd
let code_p4   = (b4_0 gt half) + 2*(b4_1 gt half) + 4*(b4_2 gt half) + 8*(b4_3 gt half) + 16*(b4_4 gt half)
let code_p8   = (b8_0 gt half) + 2*(b8_1 gt half) + 4*(b8_2 gt half) + 8*(b8_3 gt half) + 16*(b8_4 gt half)
let code_p16a = (b16a_0 gt half) + 2*(b16a_1 gt half) + 4*(b16a_2 gt half) + 8*(b16a_3 gt half) + 16*(b16a_4 gt half)
let code_p16b = (b16b_0 gt half) + 2*(b16b_1 gt half) + 4*(b16b_2 gt half) + 8*(b16b_3 gt half) + 16*(b16b_4 gt half)
let fail = fail_v gt half

echo "cal_cycles = $&cal_cycles"
echo "pad_error_db = $&pad_error_db"
echo "err_p16a_db = $&err_p16a_db"
echo "err_p16b_db = $&err_p16b_db"
echo "err_p8_db = $&err_p8_db"
echo "err_p4_db = $&err_p4_db"
echo "tap4_error_db = $&tap4_error_db"
echo "tap8_error_db = $&tap8_error_db"
echo "supply_ua = $&supply_ua"
echo "code_p16a = $&code_p16a"
echo "code_p16b = $&code_p16b"
echo "code_p8 = $&code_p8"
echo "code_p4 = $&code_p4"
echo "fail = $&fail"
.endc

.end
