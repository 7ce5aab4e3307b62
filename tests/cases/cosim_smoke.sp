Sequencer in d_cosim driven by an analog clock
* ============================================================================
* cosim_smoke.sp  Sequencer cosimulation from reset to done
* ============================================================================

.param vdd = 1.2

* ---- Sources ---------------------------------------------------------------

vvdd    vdd      0  {vdd}
vclk    clk_a    0  pulse(0 {vdd} 0    1n 1n 49n 100n)
vrst    rst_a    0  pwl(0 0 1.024u 0 1.026u {vdd})
vcomp   comp_a   0  {vdd}
vcorr   corr_a   0  0
va0     atten0_a 0  {vdd}
va1     atten1_a 0  {vdd}
va2     atten2_a 0  0
va3     atten3_a 0  0
va4     atten4_a 0  {vdd}
va5     atten5_a 0  0
va6     atten6_a 0  {vdd}

* ---- Sequencer -------------------------------------------------------------

ain [clk_a rst_a comp_a corr_a atten0_a atten1_a atten2_a atten3_a atten4_a atten5_a atten6_a]
+   [clk rst_n comp corr_en atten0 atten1 atten2 atten3 atten4 atten5 atten6] to_logic

aseq [clk rst_n comp corr_en atten0 atten1 atten2 atten3 atten4 atten5 atten6]
+    [en0 en1 en2 en3 en4 en5 en6 en7 sample share sel8 swap muxen strobe pd done fail
+     t4_0 t4_1 t4_2 t4_3 t4_4 t8_0 t8_1 t8_2 t8_3 t8_4
+     t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 t16b_0 t16b_1 t16b_2 t16b_3 t16b_4] sequencer

aout [done pd] [done_a pd_a] to_analog

.model to_logic  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* ---- Run -------------------------------------------------------------------

.control
set num_threads=1
tran 1n 16u
meas tran done_time when v(done_a)=0.6 rise=1
let done_cycles = (done_time - 1.025u) / 100n
print done_cycles
eprint en0 en1 en2 en3 en4 en5 en6 en7 sample share sel8 swap muxen strobe pd done fail
eprint t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 t16b_0 t16b_1 t16b_2 t16b_3 t16b_4
eprint t8_0 t8_1 t8_2 t8_3 t8_4 t4_0 t4_1 t4_2 t4_3 t4_4
.endc

.end
