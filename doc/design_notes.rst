Design notes
============

Each design failure met so far is kept here with its cause and its fix. Figures are schematic, from
``signoff sim signoff/lilstep.toml BENCH --corner CORNER`` runs unless a note says otherwise.

1. Operating point of the isolated wells
----------------------------------------

The rf bench found no DC solution at tt and ss_cold. The solver stopped in the isolbox p-well to deep n-well diode of
p16a, and the first cut carried a nodeset on each p-well to get past it at -40 C. Two floating groups caused it. Each
isolbox had both wells on 52 kohm, and refdiv's held capacitor nodes have no DC path while sample and share are low.
With both wells floating the pads alone converge at every corner, so the nodesets were removed. The rf, p1db and
trim_mc benches fail when a log shows a fall-back to a transient operating point, because after one the p-wells
drifted by up to 0.21 V from code to code.

The refdiv nodes were the second group. With sample and share low, s8 and s4 see only off switches, and at -40 C
their leakage is too small for gmin stepping, so calibrate, taps and threshold reached their operating point only
through the fall-back, and rf and p1db carried ``.option rshunt=1e12``. refdiv now has an idle detector. Once sample
and share have both been low for about 150 ns (NOR into 150 kohm and 1.35 pF, reset at once by either phase), the
share switches close onto the sharing capacitors, which the clear switches hold at vss. The 150 ns is three times
the 50 ns gap between sampling and sharing inside a decision, so the detector never fires during a calibration. No
device was added on s8, s4, the ports or vin. The taps, threshold, calibrate, rf and p1db benches now converge by
gmin stepping at tt and ss_cold with no fall-back, and the rshunt option is gone.

2. Deep n-well tie doubles the switch capacitance
-------------------------------------------------

Tying the deep n-well straight to vdd converged, but the line capacitance of one 180 um isolated series switch rose
from 33.2 fF (both wells on 52 kohm) to 68.6 fF at 6 GHz and tt (98 fF with a bulk body). S22 of the reference state
fell from -8.7 to -7.0 dB. Both wells float again, each on 52 kohm rppd.

3. Output match
---------------

The output return loss was -7.0 to -8.7 dB against -10 dB. A small-signal breakdown at 6 GHz put 895 fF on the line,
weighted toward the output end, against the plan's 450 fF. One pad8 carried 70 fF in its series switch and 95 fF in
its shunt arms, of which 38 fF were trim switches and 15 fF trim resistors. The small pads' bulk series switches added
121 fF. Three changes brought it to 598 fF at tt and 621 fF at ss_hot.

=======  ====================================================================  ==========  ==========
Attempt  Change                                                                S22 tt      S22 ss_hot
=======  ====================================================================  ==========  ==========
before   deep n-well tied to vdd                                               -6.98 dB    -6.98 dB
1        both wells floating on 52 kohm                                        -8.70 dB
2        trim resistors narrowed, trim switches near 30 % of each branch       -10.09 dB   -9.84 dB
3        small pads' series switches isolated, trim step 0.05 dB, pad8 series  -10.92 dB   -10.55 dB
         switch 180 to 150 um, code-0 arms re-centred
=======  ====================================================================  ==========  ==========

The narrower series switch of pad8 raised the reference path to 37.8 ohm at ss_hot, above the plan's 35 ohm, and S11
at ss_hot is -11.5 dB at 0.5 GHz. Narrower shunt switches instead (44 to 36 um) moved the ss_hot codes up by 3 to 5
and were not kept.

4. RF code correction
---------------------

The calibration level raises the bypass switches' on-resistance, so each trimmed pad reads 0.03 to 0.50 dB more at
0.5 GHz than at the level. A fixed code correction per pad, centred between the corners' shifts (6, 2, 3 and 3 codes
for p16a, p16b, p8 and p4), made every error row worse. The states' error falls with frequency, by 0.4 to 1.3 dB from
0.5 to 6 GHz at ff_hot, and the level's shift offsets part of it.

============================  ========  ========  =========  ===========
Corrections p16a/p16b/p8/p4   err_4     err_8     err_16     err_31.75
============================  ========  ========  =========  ===========
0 0 0 0                       0.400     0.350     0.768      1.255
3 1 2 2                       0.508     0.454     0.748      1.507
6 2 3 3                       0.571     0.503     0.963      1.806
============================  ========  ========  =========  ===========

The table gives the worst of four corners in dB. The corrections were left at 0 then, and the sequencer kept the
means to apply them. Section 20 gives the corrections of the present core.

5. Trim range over the corners
------------------------------

With shunt switches at 20 % of the arm, the calibration-level code of p16a moved from 16 at tt to 30 at ss_hot. The
shunt switches were widened to 14 % of the arm. With the step raised to 0.05 dB the codes at the calibration level
run from 11 (ff_hot) to 25 (ss_hot), and the pad's span from code 0 to code 31 shrinks from 1.63 dB at tt to about
1.4 dB at ss_hot. A span of 0.75 dB on both sides of nominal at every corner cannot hold with a 0.05 dB step, so the
range row is judged at tt and the codes at every corner.

6. p1db figures from a failed run
---------------------------------

At ss_cold the operating point failed and the bench still printed ip1db_dbm = 15 and gain_small_db = 0, because every
gain kept its initial value and the top-step fall-back fired. A transient that stopped short printed -2.0 dBm from
partial data. The deck now checks that the transient reaches its stop time and that every step's gain is a usable
number, and otherwise quits with status 1 and prints no figure.

7. Comparator decisions that follow the tap side
------------------------------------------------

In the first whole-circuit transient at tt both searches of each pad ended three codes high, and the pads landed
0.23 dB beyond the tap. The threshold bench (refdiv through the latch, real sample, share and strobe timing) found
the bit kept at -1.08 mV of pad error after a kept bit and at -1.44 mV after a cleared one, in both mux orders. The
two causes below both follow the tap side, so the mean of the two orders could not cancel them.

* The NOR SR latch loaded the StrongARM outputs through gates whose Miller load depends on the state held, which
  moved the latch's threshold by up to 1.5 mV toward the opposite of its last decision. Equal inverters now sit
  between the StrongARM and a NAND SR latch, and the memory fell to 0.05 mV at the latch input.
* The strobe lifts the preamp outputs by 185 to 255 mV, and about 40 mV of it reaches the preamp inputs through
  the input pair's gate-drain capacitance. The tap reached the preamp through two gates and rfout through one, so
  the tap side recovered more slowly and a 4 to 15 mV difference stood for about 0.5 ns, seen in waveforms saved
  every 10 ps (saved every 0.5 ns it read as 0.25 mV). The mux now passes vin through an en-gated gate as well,
  and a second preamp stage inside the cell keeps the kick off the first stage's inputs.

With both fixes and the taps below, the threshold is within 0.031 mV of the ideal tap at every corner.

The tap ratio missed by 0.11 dB. The mux and the preamp gate behind a tap hold about 0.4 pF, whose charge moved the
tap by 0.07 to 0.22 dB over the corners, and sampling settled to only 98.1 % at ss_cold. A precharge of the port to
the tap ratio of vin during sampling failed, because the preamp gate's charge follows the other input. Each port now
follows vin for the first 40 ns of the share phase and then joins the sharing capacitors, so the port load only pulls
the tap toward vin and never changes the sign of vin - tap. The arrays shrank to 25:38 and 51:30 units with faster
sampling switches, the sharing capacitors clear for the whole cycle that share is low, and the unit counts absorb
the switches' remaining charge. The tap error is within 0.0044 dB at every corner.

The preamp then settled in 30 ns against 20 ns, and its noise estimate from .noise reached 155 uV rms at ff_hot
against 150 uV. Its tail devices were shortened to 0.5 um, 50 fF were added on each output and 1.35 pF of cap_cmim
holds the bias node against the tail's kicks. It settles in 14.7 to 18.0 ns and draws 40 to 83 uA.

In one threshold run at tt the kit's MOS model stopped on "timestep too small" at vin as the port's vin switches
opened on a 0.1 ns edge. The last inverter of that control has 0.5 um devices, so the edge takes about 0.5 ns.

8. Floating reference nodes in the mismatch bench
-------------------------------------------------

Every operating point and every DC sweep point of trim_mc fell back to a transient operating point, which took the
PWL sources at t = 0, so several sweep points had p16a bypassed. With sample and share low, the held nodes of refdiv
and the mux tap node floated (before the idle detector of section 1). Sample is now high in every operating point and for the first 50 ns of every transient,
as in the sequencer's own sample phase, and a transient operating point fails the bench. A sample takes 24 s of one
thread on average, against the plan's 20 s. The bench measures the comparator's threshold with swap low only and applies it
with its sign flipped to the crossed order. On one mismatch sample both orders were measured, and the part that
follows the tap side was 0.005 mV, so the single offset describes that sample. The threshold bench measures both
orders, without mismatch. A decision that stops with
"timestep too small" in p16a's isolbox diode is run once more with a 1 ns step limit, and the count is printed as
transient_retries.

9. Sequencer cosimulation
-------------------------

A 37-bit d_cosim output port hung ngspice, because the Icarus shim passes at most 32 bits a port. The wrapper has one
input vector and two output vectors (controls and trims). A missing .vvp image also hangs ngspice, so make builds the
image before any bench.

10. Calibrate bench measures
----------------------------

The first whole-circuit run printed its pad errors but no codes, because ``let`` in the control block cannot read the
vdd parameter. The bench now reads the supply node. It reads each tap while the mux selects it (tap4 at the first p4
decision), since reading tap4 while tap8 is selected left out the mux and preamp load.

The transient took 9.4 to 10.1 minutes a corner in the CI run of commit c0c8d15 and more than 12 minutes at ff_hot
in the next clean-clone run of the same circuits, with all eight cores busy, so its time-out is now 16 minutes.

11. Isolated switch in the kit's LVS
------------------------------------

The pad8 series switch was drawn first as a cell of its own (sw8: 150 um NMOS in an isolbox with both well ties and
their 52 kohm rppd). signoff's LVS refuses every cell whose schematic holds an isolbox ("neither a defined
subcircuit nor a device of the kit"), before any comparison. The kit's KLayout deck, run by hand on sw8, extracts
the NMOS on the isolated p-well and the isolbox as a diode, but joins the isolbox's deep n-well terminal (nBuLay) to
nothing, so a deep n-well tied through its resistor never matches. It matched once the schematic's isolbox terminal
was moved to a net of its own. An extra ntap on the ring did not join it. The isolated switch is kept, because a
bulk switch put 466 to 535 fF on the line. ``make extracted`` (layout/extract.py) stands in for LVS. It matches
every other device of each pad and of the core by model, size and connectivity from the labelled ports inwards,
and it stops on a short, an open, a missing or extra device, or a net it cannot map. The kit deck extracts the
ptap1 and ntap1 PCells as devices, so the ties are drawn as plain diffusion.

12. Double-counted resistor body capacitance
--------------------------------------------

The first extraction split each rppd body's capacitance between its two heads, including the body's capacitance to
the substrate under it. The rppd model already carries that capacitance (ca and cp to its bulk terminal), so it was
counted twice, 8 fF on pad0p25's line alone. The extraction now leaves a body's capacitance to its own substrate to
the model and splits only its coupling to other nets. The RF nets' wiring to vss fell from 274 to 245 fF.

13. Wiring capacitance of the drawn pads
----------------------------------------

The schematic was sized with 8 fF of estimated wiring a junction, 63 fF in all, and an output return loss margin of
0.4 dB at ss_hot. The drawn pads put 245 fF on the RF nets to vss, plus 62 to 113 fF a net to other nets, and the rf
bench on the extracted pads at tt gave S11 -9.3 dB, S22 -7.1 dB and an insertion loss of 5.2 dB. Most of the
line's share sits in the small pads' wide series rppd (pad0p25: 80 um of heads, each with a via column for a few
tenths of an ohm, 27 fF a side). Scaling groups of extracted capacitors showed that the step errors and the insertion
loss follow the bypassed shunt arms' inner nodes, which leak RF through the arm resistors, and that a 25 % cut of
every wiring capacitor would give S11 -10.7 dB and S22 -8.3 dB only. Figures below are from
``signoff sim signoff/lilstep.toml rf --corner tt`` on the extracted pads.

=======  ======================================================================  =======  =======  ======  ======
Attempt  Change                                                                  RF nets  S11      S22     err_16
=======  ======================================================================  =======  =======  ======  ======
0        First cut                                                               245 fF   -9.33    -7.07   1.25
1        Series rppd straps on TopMetal1, one TopVia2 block, arms raised so      228 fF   -9.46    -7.09   1.25
         their rail sits 3 um under the line
2        Shunt switches 44 to 32 um (pad8) and 24 to 16 um (pad4), arm           -        -9.56    -7.44   1.00
         resistors shortened; trim range fell to 1.47 dB, below 1.5
3        Shunt switches 36 and 20 um, arm resistors 5 % lower; codes             -        -9.50    -7.28   1.09
         11/10/10/12 and trim range 1.49 dB
4        Shunt switches 36 and 20 um, arm resistors as in 2; trim range 1.53 dB  -        -9.50    -7.28   1.10
5        An empty track between each switch gate track and the trim tracks       228 fF   -9.51    -7.30   1.10
=======  ======================================================================  =======  =======  ======  ======

A dash marks a capacitance that was not read. Attempts 4 and 5 are kept. Return loss still missed at every corner,
and with it the 4 dB error and, at ff_hot, the larger states' errors. Meeting return loss by capacitance alone needed
roughly 60 % less of it on the pads' nets, which the series elements and arm topology do not leave. Series inductors
between pad groups (section 17) and lighter trimmed pads (section 18) met the rows.

14. Comparator offset
---------------------

trim_mc gave a comparator offset of -2.47 to +2.89 mV (three sigma of 40 samples at tt) against 2.5 mV. With
mismatch switched on one group at a time (40 seeds at tt, mux, preamp and latch in a hand deck), the sigma at the
preamp input was 0.47 mV from the first stage's input pair (the kit's Pelgrom figure gives 0.49 mV), 0.41 mV from
the latch referred through the preamp's gain of 15.7, 0.33 mV from the first stage's load resistors and 0.22 mV from
the second stage. Larger latch devices did not help, and more gain from a larger second-stage load slowed settling
to 22 to 27 ns. The first stage now runs at twice the current with a pair of twice the area (160u/0.5u, tail 680u,
loads 7.95 kohm made wider), the second-stage loads are 19.9 kohm, and the bias capacitor is 4 pF so that the larger
tail does not kick the bias node. The gain is 18.7 to 20.7 over the corners and the three sigma offset -1.42 to
+1.31 mV (``signoff sim signoff/lilstep.toml trim_mc --corner tt``, 40 samples). The preamp input now holds 463 fF
against 242 fF, which moved the tap error at ff_hot from -0.004 to -0.011 dB (limit 0.015 dB) and the decision
threshold there from -0.031 to -0.072 mV (limit 0.1 mV). The preamp reaches 0.1 mV 494 ns after power-up at ss_cold,
later than the first sample (section 22).

15. Model agreement against its own pads
----------------------------------------

The first model bench compared its cascade with a core built from the same extracted pads (``cells/core.spice`` over
the pads' netlists) and agreed within 1e-5 dB at every corner. That showed the cascade's pad order, state decoding,
codes and loads, and nothing of the layout, because both sides were the same linear network. The core is now a cell
of ``signoff/lilstep.toml`` with its layout and its extraction as one drawn cell, and the model bench lists it, so
its core runs take the core extracted whole while its pad runs take each pad alone. The model bench fails when the
netlist holds no extracted core. The agreement is then 0.006 dB at tt (``signoff sim signoff/lilstep.toml model
--corner tt``), from the wiring between the pads and the coupling across their edges.

About 316 um of the line is drawn in the core cell itself, as bridges between neighbouring cells, so the pads and
inductors extracted alone do not hold its resistance. The extraction writes one row a bridge to
``build/extracted/core.links`` (net, upstream instance and port, downstream instance and port, ohms, for example
``l1 X05.b XL1.a 0.41``), after a comment line that names the tool and GDS. The model bench cascades each bridge as a
series resistor between the two cells that it joins and prints their sum as ``bridges_ohm``. It fails when the file
is missing, names an instance that the core does not hold, or leaves out a net between neighbours.

The rf bench lists the core as well, and signoff puts the extracted core in place of ``cells/core.spice`` in the
p1db, trim and calibrate decks, so every RF row is now judged on the core extracted whole. At tt the rf figures moved
by 0.03 dB at most (S11 from -9.51 to -9.54 dB) and p1db from 12.4 to 12.35 dBm. trim_mc keeps the pads' own
extractions.

16. Noise of the latch
----------------------

``.noise`` of the latch alone, clock high and inputs balanced, gave a gain of 0.025 at 1 MHz and 10 mV rms
referred to its input at tt. That is the small-signal view of a regenerating pair at its metastable point and is no
noise figure. The comparator noise of the model is therefore the preamplifier's ``.noise`` with the latch in reset as
its load, referred to the preamp input over its gain. The latch's own noise is left out; referred to the same input
it is divided by the preamp's gain of 19 to 21. Every trimmed pad's decision is taken at the tap8 level in the
model, which overstates p4's share, because p4 is decided at the higher tap4.

17. Series inductors
--------------------

Four one-turn inductors of the kit's inductor2 PCell sit after p0.5, p2, p4 and p8, so that the pads' capacitance and
the 0.4 nH bond wires form a low-pass ladder. The kit's ngspice models hold no inductor, so ``models/inductor2.spice``
gives the PCell's parameters an inductance by the current-sheet expression for an octagon ("Simple Accurate
Expressions for Planar Spiral Inductances", section II) and a series resistance from the TopMetal2 sheet resistance
and thickness of the kit's typical interconnect stack, with the skin-effect thickness ("Physical Modeling of Spiral
Inductors on Silicon", section II). A parallel R-L branch in series with the DC resistance is fitted to that expression
at 1.25 and 6 GHz, so that the resistance follows frequency in every analysis. The inductor bench at tt gives 0.39 ohm
at 0.5 GHz, 0.93 ohm at 6 GHz and 0.95 ohm at 8 GHz for the extracted cell. The modified Wheeler expression gives about 1.6 times more for one turn,
and the current-sheet value at the PCell's default size (35.2 pH) is closer to the PCell's own estimate (33.3 pH).
Capacitance comes from extraction. Magic reads the IND marker as a comment and the winding as one wire, so
``layout/extract.py`` cuts a 3 um slot across each winding opposite its leads in a copy of the layout, and the two
halves carry their capacitance to the two leads. Magic found no coupling across slots of 3 to 40 um.

A Q of 10 at 6 GHz needs a winding 16 um wide for 0.25 nH and 18 um for 0.2 nH, and either then holds about 36 fF
with its leads and line, above the plan's 15 to 30 fF. The two sizes were compared on the extracted core with today's
pads (rf bench):

=========  ======  =======  =======  ======  ======  ======  =========
Inductor   Corner  S11      S22      IL      err_4   err_16  err_31.75
=========  ======  =======  =======  ======  ======  ======  =========
none       tt      -9.54    -7.31    4.980   0.725   1.097   1.918
0.2 nH     tt      -12.42   -9.25    4.715   0.586   0.979   1.579
0.25 nH    tt      -12.29   -10.12   4.568   0.528   0.904   1.414
none       ss_hot  -9.76    -7.70    5.756   0.743   0.923   2.008
0.2 nH     ss_hot  -11.05   -9.70    5.489   0.613   0.840   1.728
0.25 nH    ss_hot  -10.95   -10.54   5.338   0.556   0.767   1.565
=========  ======  =======  =======  ======  ======  ======  =========

The 0.25 nH loop (w 16 um, d 112 um) is kept, because the output end holds more capacitance than the input end.

Two LVS failures were met on the inductor cell. The kit's deck drops a net that touches no device, so the cell lost
its vdd port, and the core draws the vdd rail across it. The deck measures the winding from all metal inside the
marker, so 1 um of line inside it read as a width of 1 um. The PCell now sits 1 um above the line, and the schematic
has the substrate terminal that the deck gives the device. signoff's LVS then matches the cell.

The first core placed each inductor cell as wide as its marker (204 um), which left 808 um of the core's 1184 um of
line between the pads and the inductor leads. The cell is now as wide as its leads, and the core places every neighbour as
close as the markers allow. No shape of another cell may lie inside a marker grown by 1 um (a build check stops on
one), and neighbouring markers may not overlap, which sets at least 205 um between inductor centres. The line fell to
814 um, and S22 at tt moved from -10.79 to -11.13 dB. The narrowed cell holds 13.1 fF at each lead, and the inductor
bench gives 0.252 nH, 0.93 ohm and Q 10.2 at 6 GHz and a self-resonance of 87.5 GHz (CI run of commit 940d9a7).

18. Wiring of the trimmed pads
------------------------------

The plan halves each wiring class of the trimmed pads. ``make extracted`` prints the classes for every cell. Five
attempts were made on pad4 and pad8 before the inductors were placed. Figures are fF to vss in pad4 and pad8, and the
rf bench at tt on the extracted core without inductors.

=======  ===========================================================  ============  ============  ===========  =======  ======  ======
Attempt  Change                                                       Line          Arm inner     Trim gates   S11      S22     err_4
=======  ===========================================================  ============  ============  ===========  =======  ======  ======
0        First drawing                                                24.3 / 22.6   19.6 / 23.5   19.0 / 17.4  -9.54    -7.31   0.725
1        Arms on the gate tracks, rails on Metal3 to the switch       21.6 / 20.6   19.4 / 23.4   11.4 / 11.6  -9.69    -7.60   0.677
         buses, compact switch, gate tracks cut to their taps
2        Arm rail 0.3 um wide and 0.41 um nearer its heads            20.9 / 19.8   19.4 / 23.4   11.4 / 11.6  -9.70    -7.63   0.673
3        Series switch strips contacted on their own bus's half of    21.1 / 19.9   19.4 / 23.4   11.4 / 11.6  -9.70    -7.63   0.681
         each finger (a to b coupling 25.9 to 8.3 fF in pad4)
4        Unit row lowered to just above the trim switches, pitch      20.9 / 19.4   15.8 / 19.7   11.3 / 11.4  -9.76    -7.76   0.655
         1.35 um
5        Main resistor lowered over the shunt switch                  20.7 / 19.1   16.2 / 20.1   -            -        -       -
=======  ===========================================================  ============  ============  ===========  =======  ======  ======

The gate tracks reached half. The arm inner nodes fell by 16 to 19 %, and what remains is mostly ma, an 18 um Metal1
bus set by the width of the switch row. The line to vss fell by 14 %, because Magic's fringe capacitance (27 to 40
aF per um of edge on every metal) follows wire length more than layer or width. Attempt 3 showed that the coupling
across the pad does not set its fall with frequency (err_4 rose), and its half-contacted strips would add about
0.5 ohm of diffusion resistance that the extraction cannot show, so it was taken out again. Attempt 5 raised ma,
whose resistor head then faced the shunt switch's vss bus, and was not kept. Attempts 1, 2 and 4 are kept.

19. Phase correction of the trimmed pads
----------------------------------------

An attenuating Pi pad has less phase delay and less attenuation at 6 GHz than its bypass path, which put the phase
error of the states at 30 to 35 degrees and the 16 dB error at 8 GHz at 1.16 to 1.41 dB. A capacitor across the code-0
resistor of every trimmed shunt arm makes the arm's admittance rise with frequency in the attenuating state, a
low-pass correction. In the bypass state the arm's shunt switch is off, so return loss hardly moves. Ideal capacitors
in a copy of the extracted core gave, at tt, 19.9 degrees with 40 fF, 8.7 with 80 fF, 3.3 with 100 fF and 4.3 with
130 fF. Drawn as an 8.1 um cap_cmim (about 100 fF, bottom plate on ma and mb), the phase error missed 5 degrees at
ff_hot (7.0) and ss_hot (7.9), because the kit's capacitor corners give 10 % less at ff_hot and ss_hot wants about
130 fF. The drawn capacitor is 8.8 um square (118 fF). With the bottom plate on the line nodes instead, S22 at tt was
0.06 dB worse, so it stays on ma and mb. The plates add about 2 fF to each inner node and 0.6 fF to the line, and S22
at tt moved from -10.75 to -10.53 dB before the RF corrections were recentred (section 20). The phase error is now 3.5
to 4.9 degrees and the 16 dB error at 8 GHz 0.08 to 0.82 dB over the four corners, so both stretch rows are met.

20. RF code correction and trim centre
--------------------------------------

The sequencer subtracts a fixed correction from each calibrated code at RF. The table gives the worst error of each
state over tt, ff_hot, ss_hot and ss_cold from the rf bench (in dB, each trimmed pad one code up and down included),
for the corrections tried in turn. The last row also has the narrower inductor cells of section 17.

================================  =====================  ======  ======  ======  =========  ===========
Pads                              p16a/p16b/p8/p4        err_4   err_8   err_16  err_31.75  RF codes
================================  =====================  ======  ======  ======  =========  ===========
inductors, lighter arms           0 / 0 / 0 / 0          0.565   0.599   1.024   1.688      11 to 26
inductors, lighter arms           -1 / -2 / -3 / -2      0.466   0.471   0.892   1.581      13 to 27
same, code-0 resistors lowered    -1 / -2 / -3 / -2      0.472   0.479   0.906   1.602      10 to 25
phase capacitors added            -1 / -2 / -3 / -2      0.549   0.483   0.913   1.611      10 to 25
same, pad4's resistor restored    2 / 1 / 1 / 5          0.369   0.304   0.657   1.053      6 to 22
================================  =====================  ======  ======  ======  =========  ===========

Without the phase capacitors every state's error fell with frequency, by 0.56 dB for the 4 dB state at tt, and a
negative correction (a higher code, more attenuation) centred each band across the corners. The code-0 resistors of
pad4 and pad8 were then lowered (266 to 239 ohm and 114 to 110 ohm), which moved the calibration-level codes down by
three and two codes, so that the codes of ss_hot stayed well inside 1 to 30. Lowering pad8's resistor further, to 108
ohm, cut its trim range to 1.495 dB, below the 1.5 dB row, and was not kept. With the phase capacitors the bands are
flat to within 0.1 to 0.3 dB, and they sat above zero at every corner but ff_hot, because the calibration level
raises the bypass switches' on-resistance (the shift of section 4). The corrections are now positive, and pad4's
resistor is back at 266 ohm so that its corrected code stays at 6 or more at ff_hot. The calibration-level codes run
from 10 to 24 over the four corners and the corrected codes from 6 to 22. The DC rows are judged on the codes that
the calibration returns, with the corrections off.

21. Inductance of the line
--------------------------

Capacitance-only extraction leaves out the TopMetal2 line's own inductance. ``make line-inductance`` (outside CI)
takes each straight piece of the drawn line from ``build/gds/core.gds``, gives it Grover's partial inductance of a
bar ("Inductance Calculations", chapter 20) plus its mutual inductance to every other piece in line (chapter 2), lumps
each cell's share at its two edges with the strip's resistance at 6 GHz, and reruns the rf bench on the pads' own
extractions strung through it, once without the line as a baseline. The 814 um line holds 1.00 nH (1.56 nH in 1184 um
before the inductor cells were narrowed, section 17). Run on the drawn core of section 20:

======  ==============  =========  =======  =======  =====  =====  ======  =========  =====
Corner  Netlist         IL         S11      S22      err_4  err_8  err_16  err_31.75  Phase
======  ==============  =========  =======  =======  =====  =====  ======  =========  =====
tt      pads            4.188      -12.29   -11.03   0.209  0.158  0.255   0.324      4.92
tt      pads and line   4.435      -10.34   -10.41   0.317  0.229  0.317   0.496      6.01
ss_hot  pads            4.900      -10.94   -11.00   0.223  0.249  0.554   0.484      3.54
ss_hot  pads and line   5.086      -9.41    -9.48    0.400  0.303  0.628   0.612      3.75
ff_hot  pads            4.142      -12.41   -11.20   0.319  0.217  0.551   1.026      3.73
ff_hot  pads and line   4.406      -10.42   -10.50   0.303  0.148  0.325   0.631      4.28
======  ==============  =========  =======  =======  =====  =====  ======  =========  =====

With the line's inductance the ladder holds about 1 nH more than its four 0.25 nH inductors, and return loss at
ss_hot misses -10 dB by about 0.5 dB. The estimate is coarse (no return path is modelled, and every piece carries the
line's full current), but it says that the drawn core would likely meet return loss with smaller inductors, which the
capacitance-only sign-off cannot show. The sign-off figures stay capacitance-only, as the specification requires.

22. Comparator wire loads and power-up
--------------------------------------

The mux, preamp and latch schematics now carry estimated wiring, as refdiv does: narrow Metal1 and Metal2 at 0.1 fF
per um and 1 um straps at 0.15 fF per um, over lengths from a compact placement of each cell (33 fF in the mux, 75 fF
in the preamp, 11 fF in the latch, equal on matched nets). No row moved by more than its noise: preamp gain 19.45 at
tt before and after, tap error at ff_hot -0.0113 dB, decision threshold 0.031 mV at tt, and trim_mc's comparator
offset -1.37 to +1.27 mV (three sigma of 40 samples at tt).

With these loads the preamp settles to 0.1 mV 497 ns after power-up at ss_cold, while the sequencer's four power-up
cycles put the first sample 400 ns after pd falls, so the first decision sampled while the bias still moved. The
power-up phase is now eight cycles, which puts the first sample at 800 ns and the first strobe at 1050 ns. The
calibration takes 131 cycles of the 200 allowed. The preamp bench measures the power-up at 60 and 150 mV common mode,
and the row preamp_powerup_margin holds at least 250 ns between settling and the first strobe at every corner, so
that the preamp has settled before the first sample. The worst margin is 553 ns at ss_cold (settling 497 ns), against
153 ns with four cycles.

Two bench faults were met. The power-up section set its band while the power-down transient was the current plot,
so its measures found nothing. It now starts with ``setplot const``. And ``alter`` of a PWL source's dc value left
the transient's steps in place, so both power-up runs saw the 60 mV common mode. The deck now rewrites the PWL itself.

23. Ground of the core
----------------------

The first drawing returned each shunt arm to vss through a 0.3 um Metal2 track of 95 to 120 um from its substrate tie
to a 0.6 um Metal1 rail at the bottom of the pad, and the core's rail was labelled at its left end only. The
capacitance-only extraction held none of that resistance. ``layout/extract.py`` now adds the drawn resistance of the
RF current paths to every extracted netlist (``layout/resistance.py``): each net's metal and via shapes are traced in
the GDS, each rectangle counts its squares at the sheet resistance of the kit's typical interconnect file and each via
array its cuts (Via1 to Via4 9 ohm a cut, TopVia1 2.2, TopVia2 1.1), and the network is reduced to its terminals. On
the first drawing this gave 58 to 59 ohm from each shunt switch's source to the pad's vss, about 35 ohm of it in the
Metal2 track and 18 ohm in two single Via1 cuts, and up to 213 ohm to the core's one vss port. The rf bench on that
netlist ends every DC search of the 8 dB pads at code 31.

The return is now drawn as an RF conductor. A rail of TopMetal1 under TopMetal2, 30 um wide and joined by TopVia2 every
2 um, runs along every pad and across every inductor cell and bridge 38 um below the line, with vss pins at both ends
of the core beside rfin and rfout and at both edges of every pad. Each shunt switch's source bus is Metal1 and Metal2
over 1.15 um, its source strips are widened to 0.4 um up to the bus, and a via farm from Metal1 to TopMetal1 stands
beside and over the switch (a few hundred cuts a level), from which a TopMetal1 strap as wide as the farm drops to the
rail. The farm needed room between the arm and the isolbox, so each trimmed pad is 10 um and each small pad 14 um wider,
and the small pads' main resistor moved to the left of its switch so that the farm can also stand over the switch. The
arm's ma drop runs on Metal3 beside the switch for the same reason. Each series rppd head climbs to Metal5 through
several columns of cuts where it is narrow, and TopMetal2 covers the whole strap.

The series straps are part of the series arm, so each series rppd was shortened (or widened where it reached the
kit's 0.5 um minimum length) by its two drawn straps, which extraction gives as 0.30 ohm (p0.25), 0.45, 0.68, 0.73, 0.98
and 1.12 ohm (p8) a side. The attempts, each rf bench at tt unless named (IL at 6 GHz, worst return loss and phase
error, DC codes of p16a, p16b, p8 and p4):

=======  =========================================================================  =====  ======  ======  =====  ===========
Attempt  Change                                                                     IL     S11     S22     Phase  Codes
=======  =========================================================================  =====  ======  ======  =====  ===========
0        first drawing, capacitance only (CI run of 940d9a7)                        4.23   -12.28  -10.89  4.90   in range
0r       first drawing (39d8d77) with its drawn resistance, old inductor model      5.22   -8.49   -6.96   24.1   31 31 31 31
1        rail, farm beside each switch and straps, capacitance only                 4.40   -12.71  -10.33  4.72   12 11 11 13
2        farm over the switch too, wider straps, with resistance (de6e445)          4.94   -11.85  -10.44  5.07   10 9 9 11
3        TopMetal1 under the line, line 4.25 to 3.14 ohm (94a3aa1)                  4.94   -11.94  -9.95   5.06   10 10 10 11
4        line's TopMetal1 removed again, taller small farms                         4.95   -11.69  -10.35  5.04   10 9 9 11
5        trimmed farms 2 um narrower, straps back to 3 um                           4.90   -11.64  -10.58  5.40   8 8 8 10
6        series rppd shortened by their straps (778c6e3)                            4.78   -11.96  -10.72  4.62   11 11 11 12
7        farm gaps 5 and 7 um, rail 30 um wide, tiled network (f0f871d)             4.84   -11.94  -10.60  4.61   11 11 11 12
=======  =========================================================================  =====  ======  ======  =====  ===========

Attempt 0r is the same circuits with the drawn resistance put back, before the return was redrawn. From attempt 1 on
the inductor model's resistance follows frequency (section 17). Attempts 4 and 5
were working trees between 94a3aa1 and 778c6e3. At ss_hot, attempt 2 gave S11 -10.61 and S22 -10.67 dB and attempt 3
-10.67 and -10.42 dB. TopMetal1 under the line took 1.1 ohm off the line but put 32 fF more on it, and the output
match at tt, set by capacitance at 6 GHz, lost more than the resistive floor at ss_hot gained, so the line stays one
2 um TopMetal2 strip (4.5 ohm from rfin to rfout in attempt 7). The wider pads put 2 to 7 fF more on each pad's line nets and about
20 fF more on the gate tracks of the core, which the shortened series arms won back at the output.

The first network chained each rectangle's connection points along its long axis, which left out the spreading
across wide plates and made mirror-image arms differ by up to 30 %. It now tiles every wide rectangle into cells of at
most 0.25 um and reads 10 to 25 % higher, within 2 % of a fine-grid solution of the same shapes. On it attempt 6's
returns were 0.39 to 0.53 ohm, so attempt 7 widened the farm gaps to 5 um (trimmed pads) and 7 um (small pads) and the
rail to 30 um, which gives 0.35 to 0.48 ohm from each shunt switch's source metal to the core's vss ports. The core
split at its RF terminals runs the calibrate transient about half again as long as before (72 s for its first 2 us
at tt on one thread), so the bench's time-out is 28 minutes. A
planted fault (``tests/faults/thin_return.patch``) drops pad8's a-side strap, so that arm returns through the old
Metal2 track (72 to 86 ohm in the core, measured on the drawing of 778c6e3 with the first network), and the rf bench
ends the three 8 dB pads' DC searches at code 31 (rf bench at tt on that drawing; the CI run of 14aa0b6 caught the
fault on trim_code_p8).
