core_rf bench of lilstep, reference-state insertion loss of the core at 6 GHz
* ============================================================================
* core_rf.sp  Insertion loss of the core alone, reference state
* ============================================================================

.include ../cells/pad0p25.spice
.include ../cells/pad0p5.spice
.include ../cells/pad1.spice
.include ../cells/pad2.spice
.include ../cells/pad4.spice
.include ../cells/pad8.spice
.include ../cells/ind0p25.spice
.include ../cells/core.spice

vsupply  vdd      0        dc {vdd}


* ----------------------------------------------------------------------------
* Ports and bond wires
* ----------------------------------------------------------------------------

* The bond wires carry 0.50 ohm, the loss of 0.4 nH at a Q of 30 at 6 GHz.
vsig     sig      0        dc 0 ac 1
rsig     sig      port1    50
lbondin  port1    bondin   0.4n
rbondin  bondin   rfin     0.5
rbondout rfout    bondout  0.5
lbondout bondout  port2    0.4n
rload    port2    0        50

* ----------------------------------------------------------------------------
* Core, every pad bypassed, every trim at code 0
* ----------------------------------------------------------------------------

xcore rfin rfout en0p25 en0p5 en1 en2 en4 en8 en16a en16b
+ t4_0 t4_1 t4_2 t4_3 t4_4 t8_0 t8_1 t8_2 t8_3 t8_4
+ t16a_0 t16a_1 t16a_2 t16a_3 t16a_4 t16b_0 t16b_1 t16b_2 t16b_3 t16b_4
+ vdd 0 core

vlow     low      0        dc 0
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
rt4_4    low      t4_4     1k
rt8_0    low      t8_0     1k
rt8_1    low      t8_1     1k
rt8_2    low      t8_2     1k
rt8_3    low      t8_3     1k
rt8_4    low      t8_4     1k
rt16a_0  low      t16a_0   1k
rt16a_1  low      t16a_1   1k
rt16a_2  low      t16a_2   1k
rt16a_3  low      t16a_3   1k
rt16a_4  low      t16a_4   1k
rt16b_0  low      t16b_0   1k
rt16b_1  low      t16b_1   1k
rt16b_2  low      t16b_2   1k
rt16b_3  low      t16b_3   1k
rt16b_4  low      t16b_4   1k

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* With 1 V behind 50 ohm, a matched through line gives 0.5 V at port2.
.control
set num_threads=1
ac lin 1 6e9 6e9
let il_ref_6g_db = -db(2 * v(port2) / v(sig))
print il_ref_6g_db
.endc

.end
