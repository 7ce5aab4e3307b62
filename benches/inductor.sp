inductor bench of lilstep, series inductance, resistance, Q and self-resonance
* ============================================================================
* inductor.sp  Series inductor driven at one lead, the other grounded
* ============================================================================

.include ../cells/ind0p25.spice

vsupply  vdd      0        dc {vdd}

* ----------------------------------------------------------------------------
* Inductor, 1 A into lead a, so that v(a) is the impedance
* ----------------------------------------------------------------------------

idrive   0        a        dc 0 ac 1
xind     a        0        0 ind0p25

* ----------------------------------------------------------------------------
* Figures at 6 GHz, the band's ends and the first resonance
* ----------------------------------------------------------------------------

.control
ac dec 200 1e8 1e12
meas ac resistance find vr(a) at=6e9
meas ac reactance  find vi(a) at=6e9
meas ac r_0p5ghz   find vr(a) at=0.5e9
meas ac x_0p5ghz   find vi(a) at=0.5e9
meas ac r_8ghz     find vr(a) at=8e9
meas ac x_8ghz     find vi(a) at=8e9
meas ac resonance  when vi(a)=0 fall=1
let inductance = reactance / (2 * pi * 6e9) * 1e9
let quality    = reactance / resistance
let q_0p5ghz   = x_0p5ghz / r_0p5ghz
let q_8ghz     = x_8ghz / r_8ghz
let srf        = resonance / 1e9
echo "ind0p25_l_nh = $&inductance"
echo "ind0p25_r_ohm = $&resistance"
echo "ind0p25_q = $&quality"
echo "ind0p25_r_0p5ghz_ohm = $&r_0p5ghz"
echo "ind0p25_q_0p5ghz = $&q_0p5ghz"
echo "ind0p25_r_8ghz_ohm = $&r_8ghz"
echo "ind0p25_q_8ghz = $&q_8ghz"
echo "ind0p25_srf_ghz = $&srf"
.endc

.end
