lilstep datasheet
=================

1. Description
--------------

lilstep is a 7-bit digital step attenuator for IHP SG13G2, with 0.25 dB steps to 31.75 dB from DC to 6 GHz. It sets
the amplitude of one element path in a phased-array transceiver. The RF path is a cascade of eight switched Pi pads,
each with a series rppd resistor bypassed by a series sg13_lv NMOS switch and two shunt arms switched at their ground
end. The 16 dB bit is split into two 8 dB pads, p16a and p16b, which are placed apart with p4 and p8 between them.
Four 0.25 nH series inductors, after p0.5, p2, p4 and p8, make the line a low-pass ladder with the bond wires, so
that the pads' capacitance is absorbed into the line. A capacitor across each trimmed shunt arm's fixed resistor keeps
the attenuating pads' phase and attenuation flat with frequency. Every shunt arm returns to a 30 um vss rail of
TopMetal1 and TopMetal2 through a via farm beside its switch, within 0.5 ohm of the vss pins at both ends of the core.
Each RF port is specified with a 0.4 nH bond wire of Q 30, which the rf, p1db and core_rf testbenches include.

At start-up the sequencer trims p16a, p16b, p8 and p4 against a charge-sharing capacitive reference. The comparator
is a transmission-gate mux, a resistively loaded PMOS-input preamplifier and a PMOS-input StrongARM latch. After
calibration the preamplifier is powered down and the user code drives the pads.

.. code-block:: text

    RFIN -bond- p0.25 - p0.5 - L - p1 - p2 - L - p16a - p4 - L - p8 - L - p16b -bond- RFOUT
                                      (trimmed: p16a p4 p8 p16b)               |
                                                            rfout
                          refdiv (cap_cmim) <-----------------+
                            | tap4  tap8                      |
                          mux (sel8, swap, muxen) <-----------+
                            | inp  inn
                          preamp (pd)
                            | outp  outn
                          latch (strobe) -> comp -> sequencer

    clk, rst_n, atten[6:0], corr_en -> sequencer -> en[7:0], t4, t8, t16a, t16b,
                                                    sample, share, sel8, swap, muxen,
                                                    strobe, pd, done, fail

The blocks of the design are listed in the following table.

=============================  ================================================================================
Block                          Function
=============================  ================================================================================
pad0p25, pad0p5, pad1, pad2    Untrimmed switched Pi pads of 0.25, 0.5, 1 and 2 dB
pad4, pad8                     Trimmed pads of 4 and 8 dB with a 5-bit shunt trim (pad8 is placed three times)
ind0p25                        Series inductor of 0.25 nH, the kit's inductor2, one turn (placed four times)
core                           The eight pads and four inductors in line from RFIN to RFOUT
refdiv                         cap_cmim arrays that hold rfout at the 4 dB and 8 dB ratios (tap4, tap8)
mux                            Tap select, input swap and enable
preamp                         Differential preamplifier with power-down
latch                          StrongARM latch with an SR latch on its outputs
sequencer                      Trim search and user control (``rtl/sequencer.sv``)
=============================  ================================================================================

2. Pins
-------

The analog macro (``cells/lilstep.spice``) has the ports below. Every digital input swings between vss and vdd.

=======================  =========  =======  ==================================================================
Port                     Direction  Domain   Function
=======================  =========  =======  ==================================================================
rfin                     in         RF       RF input (50 ohm), which carries the 0.4 V level in calibration
rfout                    out        RF       RF output (50 ohm), sampled by refdiv in calibration
en0p25, en0p5, en1, en2  in         digital  High switches in p0.25, p0.5, p1 or p2
en4, en8, en16a, en16b   in         digital  High switches in p4, p8, p16a or p16b
t4_0 to t4_4             in         digital  Trim code of p4, t4_0 is the LSB
t8_0 to t8_4             in         digital  Trim code of p8, t8_0 is the LSB
t16a_0 to t16a_4         in         digital  Trim code of p16a, t16a_0 is the LSB
t16b_0 to t16b_4         in         digital  Trim code of p16b, t16b_0 is the LSB
sample                   in         digital  refdiv samples rfout while high
share                    in         digital  refdiv joins its sharing capacitors while high
sel8                     in         digital  mux selects tap8 when high and tap4 when low
swap                     in         digital  mux crosses its inputs when high
muxen                    in         digital  mux enable, low opens the path from rfout
strobe                   in         digital  Latch clock, the latch evaluates while it is high
pd                       in         digital  Preamplifier power-down, active high
comp                     out        digital  Latch decision, high when rfout is above the tap in straight order
vdd                      supply     power    1.08 to 1.32 V
vss                      supply     power    Ground
=======================  =========  =======  ==================================================================

The sequencer has the ports below. Its outputs connect to the macro inputs of the same names, with ``en[0]`` to
``en[7]`` on en0p25, en0p5, en1, en2, en4, en8, en16a and en16b.

==========  =========  ======  =============================================================
Port        Direction  Domain  Function
==========  =========  ======  =============================================================
clk         in         clk     10 MHz calibration clock, which may stop after done
rst_n       in         async   Reset, active low, released through a two-stage synchronizer
atten[6:0]  in         static  User attenuation code, applied after done
comp        in         clk     Latch decision, taken at the rising edge that ends a decision
corr_en     in         static  Applies the RF code correction after done
en[7:0]     out        clk     Pad enables, from atten after done
t4[4:0]     out        clk     Trim code of p4
t8[4:0]     out        clk     Trim code of p8
t16a[4:0]   out        clk     Trim code of p16a
t16b[4:0]   out        clk     Trim code of p16b
sample      out        clk     High during the high half of the first cycle of a decision
share       out        clk     High in the second and third cycles of a decision
sel8        out        clk     Low while p4 is trimmed
swap        out        clk     Low for the first search of a pad and high for the second
muxen       out        clk     High from power-up to done
strobe      out        clk     Rises at the falling edge in the third cycle of a decision
pd          out        clk     High from reset until power-up and after done
done        out        clk     Calibration finished
fail        out        clk     A search ended at code 0 or 31, held until the next reset
==========  =========  ======  =============================================================

3. Control
----------

After done, ``en`` follows ``atten[6:0]`` with no clock, and bit 6 drives both 8 dB halves. The nominal attenuation
against the reference state (``atten`` = 0) is 0.25 dB times the code. The bits map to the pads as the following
table shows.

=====  ========  ============  =============
Bit    Weight    Pad           en bit
=====  ========  ============  =============
0      0.25 dB   p0.25         en[0]
1      0.5 dB    p0.5          en[1]
2      1 dB      p1            en[2]
3      2 dB      p2            en[3]
4      4 dB      p4            en[4]
5      8 dB      p8            en[5]
6      16 dB     p16a, p16b    en[6], en[7]
=====  ========  ============  =============

The reference state and the four states that the specification's error rows name have the codes below.

============  =========  ==========================
State         atten      Pads switched in
============  =========  ==========================
Reference     0000000    none
4 dB          0010000    p4
8 dB          0100000    p8
16 dB         1000000    p16a, p16b
31.75 dB      1111111    all eight
============  =========  ==========================

Before done, ``en`` and the trims are driven by the calibration and ``atten`` has no effect. After done the trims
hold the calibrated codes. With ``corr_en`` high, each trim is its calibrated code less a fixed correction for that
pad, clamped to 0 to 31. A higher trim code adds attenuation, in nominal steps of 0.05 dB. The corrections are given
below. They remove the calibration level's shift of each trimmed pad at RF, centred over the four corners (design
notes, section 20), so ``corr_en`` must be high in operation.

=========  ==========
Pad        Correction
=========  ==========
p16a       2 codes
p16b       1 code
p8         1 code
p4         5 codes
=========  ==========

4. Calibration
--------------

During calibration a 0.4 V DC level enters RFIN through the 50 ohm source, RFOUT is terminated in 50 ohm and clk
runs at 10 MHz. An asynchronous reset clears every register. After ``rst_n`` rises, the release passes a two-stage
synchronizer, and the preamplifier powers up and the mux is enabled on the third rising edge. Eight power-up cycles
follow, so that the preamplifier has settled before the first sample at every corner.

The pads are trimmed in the order p16a, p16b, p8 and p4, against tap8 for the 8 dB pads and tap4 for p4. The taps
are set to 8.025 dB and 4.025 dB, half a trim step beyond nominal. Each pad gets a 5-bit successive-approximation
search from code 16 with ``swap`` low and a second one with ``swap`` high. A bit is kept on ``comp`` = 1 with
``swap`` low and on ``comp`` = 0 with ``swap`` high. The trim register is then loaded with the mean of the two codes,
rounded to the nearer code with ties to the even code, so that the comparator offset cancels.

One decision takes three cycles, as the following table shows.

========  =========================================================================================================
Cycle     Action
========  =========================================================================================================
1         The core is in the reference state. refdiv samples rfout while clk is high, and sampling ends at the
          falling edge.
2         ``share`` rises and the pad alone is switched in at its trial code.
3         ``strobe`` rises at the falling edge. The next rising edge takes ``comp``, keeps or clears the bit and
          lowers ``strobe`` and ``share``.
========  =========================================================================================================

The calibration time is the sum of the steps below.

======================================================  =======
Step                                                    Cycles
======================================================  =======
Reset synchronizer                                      2
Power-up edge                                           1
Power-up                                                8
Decisions (4 pads, 2 searches, 5 bits, 3 cycles each)   120
Total, ``rst_n`` rising to ``done`` rising               131
======================================================  =======

When ``done`` rises, the preamplifier powers down and the mux opens. A search that ends at code 0 or 31 raises
``fail``, which stays high until the next reset. The calibration still completes, and the pad keeps the rounded mean
of its two codes.

The trim codes are valid only at the supply at which the calibration ran, because the pads' switch resistance
follows vdd, so the calibration must be run again after vdd changes. With codes found at 1.32 V and the part then
run at 1.08 V (ff, 85 C), the 31.75 dB state fails its error limit.

5. Electrical characteristics
-----------------------------

The corners of the specification are given below.

========  =======  ======  =======  ===================
Corner    Process  vdd     Temp     Resistors and caps
========  =======  ======  =======  ===================
tt        tt       1.2 V   27 C     typical
ss_cold   ss       1.08 V  -40 C    wcs
ss_hot    ss       1.08 V  85 C     wcs
ff_hot    ff       1.32 V  85 C     bcs
========  =======  ======  =======  ===================

The tables below are written by ``make datasheet-tables`` from the spec/values.csv files of one signoff run, and
every figure in them comes from that run. The netlist column gives what the testbench simulated, as listed in the
next table. refdiv, mux, preamp and latch are not drawn, so a testbench that holds them simulates them from their
schematics beside the extracted core or pads.

==============  =========================================================================================
Netlist         Simulated
==============  =========================================================================================
extracted core  The core extracted whole from its layout, with refdiv, mux, preamp and latch where held
extracted pads  Each pad extracted alone under the core's netlist (mismatch testbench)
schematic       Schematics only (comparator testbenches)
model           The Python model, which cascades the S-parameters of the pads extracted alone
RTL             The sequencer's SystemVerilog in Icarus
routed netlist  The sequencer after the OpenROAD flow
==============  =========================================================================================

A figure marked \* misses its limit. Rows judged on three sigma give the mean less and plus three sigma as a range,
and the other mismatch rows give their worst sample. A corner that a row does not cover reads n/a, and a corner
that the row covers but the run did not measure reads not run. A status of pending means that the row stands in
signoff/pending with its reason.

.. include:: datasheet_tables.rst

The model's own figures over the 128 states, from the model testbench of the same CI run (commit d559fe3 on
2026-12-24), are given below. The model cascades the pads and inductors extracted alone, so its return loss and
worst error can read better than the extracted core's in the table above. Errors are worst magnitudes over 0.5 to
6 GHz against the nominal 0.25 dB a code. Before trim every trimmed pad sits at code 16, and after trim at the code
that the DC search returns less its RF correction. Sigma is the largest standard deviation of a state from rppd
mismatch, trim resolution and comparator noise, the noise being an estimate from .noise.

=================================================  ======  =======  ======  ======
Model figure                                       tt      ss_cold  ss_hot  ff_hot
=================================================  ======  =======  ======  ======
Worst amplitude error before trim (dB)             1.18    0.64     0.81    0.97
Worst amplitude error after trim (dB)              0.43    0.65     0.68    1.18
RMS error over the 128 states after trim (dB)      0.28    0.41     0.32    0.72
Worst phase error at 6 GHz after trim (deg)        6.8     6.1      7.1     6.7
Worst S11 over the 128 states (dB)                 -11.95  -11.31   -10.72  -12.04
Worst S22 over the 128 states (dB)                 -10.67  -10.91   -10.78  -10.82
Largest sigma of a state after trim (dB)           0.051   0.045    0.044   0.053
Sigma of the 16 dB state before trim (dB)          0.048   0.048    0.048   0.048
=================================================  ======  =======  ======  ======

6. Typical performance curves
-----------------------------

The curves below are drawn by ``doc/datasheet_plots.py`` from the model testbench's 128 states at tt (``make
datasheet`` runs both). The amplitude error is the attenuation against state 0 less 0.25 dB times the state, so a
positive error means too much attenuation. The phase error is the phase of S21 against state 0.

.. figure:: datasheet_s21.png

   S21 of the 128 states after trim, model at tt, |plot_run|. The dashed line marks the 6 GHz band edge.

.. figure:: datasheet_error_6g.png

   Amplitude and phase error of each state at 6 GHz before and after trim, model at tt, |plot_run|.

.. figure:: datasheet_return_loss.png

   S11 and S22 of the 128 states after trim, model at tt, |plot_run|. The dashed line is the specification's limit,
   and the dotted line marks the 6 GHz band edge.

7. Layout
---------

The core is drawn by ``layout/core.py``. The pads sit in line from RFIN to RFOUT, and p16a and p16b are the same
drawn 8 dB pad. Each inductor cell is as wide as its leads, and its neighbours are placed as close as the kit's
inductor marker allows, so that no other shape lies inside a marker and no two markers overlap. refdiv, mux, preamp
and latch are not drawn.

.. figure:: core_layout.png

   Drawn attenuator core, from ``make layout-png``.

.. The sentence below is the |flow_area| substitution of the generated tables, from make datasheet-tables with
   FLOW_AREA and FLOW_CELLS taken from the flow's report.

|flow_area|

8. Limitations and items not met
--------------------------------

The X-band variant, with series-inductance compensation in each pad, is not built.

Rows that are missed or not yet run stand in signoff/pending with their reason, and the tables of section 5 mark
them pending.

The RF rows are judged on the extracted core: capacitance from Magic, as the specification requires, with the drawn
resistance of the line, the series straps and every shunt arm's return added from the GDS. The TopMetal2 line's own
inductance (about 1.0 nH by Grover's formulas) is left out, since signoff takes no inductor in an extracted netlist.
``make line-inductance`` reran the rf testbench with it on the circuits before the drawn resistance was extracted,
and return loss at ss_hot then reached only -9.4 dB (design notes, section 21). That estimate has not been redone on
the extracted core with its resistance.

signoff's LVS cannot read the isolbox that every pad holds. ``make extracted`` matches every other device of the pads
and the core by model, size and connectivity, and stands in for it.

Only a ``signoff run`` whose last line is SIGNOFF PASS is signed off. The figures in this datasheet do not sign the
design off by themselves.
