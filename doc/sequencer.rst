Sequencer
=========

The sequencer trims the four large pads at start-up and then passes the user
code to the pads. Its source is ``rtl/sequencer.sv``, and the RF code
corrections are the four localparams of ``rtl/rf_correction.svh``.

Calibration
-----------

An asynchronous reset clears every register. Its release passes through a
two-stage synchronizer, so the preamplifier powers up and the mux is enabled
on the third rising edge after ``rst_n`` rises. Eight power-up cycles
follow, which the preamplifier needs to settle at ss_cold.

The pads are trimmed in the order p16a, p16b, p8 and p4. Each gets a 5-bit
successive-approximation search with ``swap`` low and then one with ``swap``
high, and its trim register is loaded with the mean of the two codes, rounded
to the nearer code with ties to the even code. One decision takes three
cycles.

========  ===================================================================
Cycle     Controls
========  ===================================================================
1         ``en`` = 0 and ``share`` low. ``sample`` is high during the high
          half of the clock and falls at the falling edge.
2         ``share`` rises and ``en`` selects the pad alone, whose trim holds
          the trial code.
3         ``strobe`` rises at the falling edge. The next rising edge takes
          ``comp``, lowers ``strobe`` and ``share``, and keeps or clears the
          bit.
========  ===================================================================

A bit is kept on ``comp`` = 1 with ``swap`` low and on ``comp`` = 0 with
``swap`` high. The trial code changes at the start of cycle 1, while the pad
is bypassed. A search that ends at code 0 or 31 raises ``fail`` until the
next reset.

``sample`` and ``strobe`` are each the AND of a rising-edge and a
falling-edge register. The two never change on the same edge, so neither
output glitches.

``done`` rises 131 cycles after ``rst_n`` rises (two synchronizer cycles,
one power-up edge, eight power-up cycles and 40 decisions of three cycles).
The preamplifier then powers down and the mux opens.

After done
----------

``en`` and the trims are combinational from ``atten``, ``corr_en`` and the
trim registers, so the clock may stop after ``done``. Bit 6 of ``atten``
drives both 16 dB halves. With ``corr_en`` high each trim is its calibrated
code less its correction, clamped to 0 to 31. The module parameters
``CORRECTION_P16A`` to ``CORRECTION_P4`` default to the localparams and are
overridden only by the bench.

Cosimulation
------------

``rtl/sequencer_cosim.sv`` wraps the sequencer for ngspice's d_cosim with
Icarus. ``make cosim`` builds ``build/rtl/sequencer_cosim.vvp``. The ivlng
shim passes at most 32 bits a port, and a wider port stalls ngspice, so the
37 outputs are split over two ports. The shim takes ports in declaration
order, and element k of each port is its bit k.

======  =========  ============================================
Port    Elements   Signals
======  =========  ============================================
inputs  0 to 3     clk, rst_n, comp, corr_en
inputs  4 to 10    atten[0] to atten[6]
======  =========  ============================================

The d_cosim output list is ``controls`` followed by ``trims``.

========  =========  ============================================
Port      Elements   Signals
========  =========  ============================================
controls  0 to 7     en[0] to en[7] (p0.25 to p16b)
controls  8 to 16    sample, share, sel8, swap, muxen, strobe,
                     pd, done, fail
trims     0 to 4     t4[0] to t4[4]
trims     5 to 9     t8[0] to t8[4]
trims     10 to 14   t16a[0] to t16a[4]
trims     15 to 19   t16b[0] to t16b[4]
========  =========  ============================================

A deck names the image as ``$ROOT/build/rtl/sequencer_cosim.vvp``. signoff
replaces ``$ROOT`` with the project root before ngspice reads the deck, and
ngspice itself does not expand it. ngspice waits without end when d_cosim
cannot open the image, so the image must be built before any deck runs.
With the bridges below, an output crosses mid-supply 2.7 ns after the
analog clock does.

.. code-block:: spice

   aseq_in  [clk rst_n q corr_en atten0 atten1 atten2 atten3 atten4 atten5 atten6]
   +        [d_clk d_rst_n d_comp d_corr_en d_atten0 d_atten1 d_atten2 d_atten3
   +         d_atten4 d_atten5 d_atten6] seq_in
   aseq     [d_clk d_rst_n d_comp d_corr_en d_atten0 d_atten1 d_atten2 d_atten3
   +         d_atten4 d_atten5 d_atten6]
   +        [d_en0p25 d_en0p5 d_en1 d_en2 d_en4 d_en8 d_en16a d_en16b
   +         d_sample d_share d_sel8 d_swap d_muxen d_strobe d_pd d_done d_fail
   +         d_t4_0 d_t4_1 d_t4_2 d_t4_3 d_t4_4 d_t8_0 d_t8_1 d_t8_2 d_t8_3 d_t8_4
   +         d_t16a_0 d_t16a_1 d_t16a_2 d_t16a_3 d_t16a_4
   +         d_t16b_0 d_t16b_1 d_t16b_2 d_t16b_3 d_t16b_4] sequencer
   aseq_out [d_en0p25 d_en0p5 d_en1 d_en2 d_en4 d_en8 d_en16a d_en16b
   +         d_sample d_share d_sel8 d_swap d_muxen d_strobe d_pd d_done d_fail
   +         d_t4_0 d_t4_1 d_t4_2 d_t4_3 d_t4_4 d_t8_0 d_t8_1 d_t8_2 d_t8_3 d_t8_4
   +         d_t16a_0 d_t16a_1 d_t16a_2 d_t16a_3 d_t16a_4
   +         d_t16b_0 d_t16b_1 d_t16b_2 d_t16b_3 d_t16b_4]
   +        [en0p25 en0p5 en1 en2 en4 en8 en16a en16b
   +         sample share sel8 swap muxen strobe pd done fail
   +         t4_0 t4_1 t4_2 t4_3 t4_4 t8_0 t8_1 t8_2 t8_3 t8_4
   +         t16a_0 t16a_1 t16a_2 t16a_3 t16a_4
   +         t16b_0 t16b_1 t16b_2 t16b_3 t16b_4] seq_out
   .model seq_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
   .model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n
   .model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

Benches
-------

``benches/logic.py`` compiles and runs two Icarus benches and prints
``bench_failures`` and ``unknown_outputs``. ``tb/sequencer_tb.sv`` runs 300
calibrations against a model of the core and comparator with a random
matching code and offset for each pad. It checks every decision, the final
codes against a reference search, ``fail``, the cycle count, the control
timing, ``en`` after done and the correction on a second instance whose
corrections reach both clamps. ``tb/sequencer_reset_tb.sv`` resets the
sequencer with X on ``comp``, ``atten`` and ``corr_en`` and counts unknown
output bits after each clock edge. ``tests/test_cosim.py`` runs
``tests/cases/cosim_smoke.sp`` in ngspice and checks the reset state, the
bit order of every trim, the user code after done and the time of done.
``tests/faults/sequencer_swap_keep.patch`` plants a wrong keep rule for
``swap`` high, which the logic bench reports as failed checks.
