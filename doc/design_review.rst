Design review
=============

The plan was reviewed before any design work, then reread with two more cases, and the first cut was reviewed
from its netlists, a sign-off run at four corners and the calibration transient's waveforms at tt. The drawn core
was reviewed from a clean-clone CI run, its extracted pads' capacitance by net class and a ladder analysis of the
extracted pads (rows 21 to 30), and the series inductors were then read by a reviewer with no part in them. The signed-off core was read again
from traces of its drawn vss net and reruns with its arm returns put back as resistors (rows 32 to 37). Each finding is
kept in the table below with its fix and the row or run that covers it. Rows are rows of ``signoff/lilstep.toml``
or of its locked limits, and every row runs at tt, ss_cold, ss_hot and ff_hot unless the table says otherwise.
Each was run in the CI run named in the README's results, with the core extracted whole from the drawn layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Bulk series switches put 466 to 535 fF on the line, and S11 falls to -6 to -9 dB at 6 GHz
     - serious
     - Series switches of the large pads, and later of every pad, in isolated p-wells with both wells on 52 kohm;
       the mux opens vin after calibration; refdiv and the disabled mux load rfout in the rf bench
     - return_loss_in, return_loss_out on the extracted core; signoff cannot run LVS on an isolbox, so make
       extracted stands in (signoff/pending, design notes section 11)
   * - 2
     - Calibration level and taps lower than planned, so a 4 mV offset uses more trim range than exists
     - serious
     - Levels restated, offset budget of 2.5 mV three sigma, code 16 nominal at tt
     - comparator_offset (40 samples, met after the preamp change of design notes section 14), dc_trim_in_range,
       trim_code rows, calibration_fail, calibration_code rows
   * - 3
     - 16 dB DC error of 0.16 dB against 0.15 dB, with both halves floored and the tap error counted twice
     - serious
     - Taps half a step beyond nominal, mean of the two orders rounded with ties to even, pad order kept
     - dc_error_16db (40 samples)
   * - 4
     - Sampling and sharing switch on one edge, 1.7 mV on the tap for 50 ps of overlap
     - moderate
     - Sampling and clearing open at the falling edge, sharing joins at the next rising edge
     - sequencer_bench (edge checks), tap_ratio
   * - 5
     - Preamplifier gain of 10 out of reach at the tap's common mode
     - moderate
     - Gain of 6 or more at every corner
     - preamp_gain
   * - 6
     - The calibration level shifts each trimmed pad at RF, worst at ss_cold
     - serious
     - Small pads at the input end, the shift counted in the RF error rows and printed by the rf bench
     - error_4db to error_31.75db
   * - 7
     - CI does not fit a 2-core machine
     - moderate
     - CPU budget a bench; trim_mc takes 24 s a sample against 20 s
     - CI time in the README (8 cores); a 2-core run is not made yet
   * - 8
     - 31.75 dB state at ss_cold from the plan's added budgets (2.78 dB against 1.99 dB)
     - serious
     - The level's shift is positive and the states' error fell with frequency, so the first corrections made every
       row worse (design notes, section 4). With the phase correction the bands are flat, and a fixed correction of
       1 to 5 codes a pad centres them (section 20)
     - error_31.75db
   * - 9
     - RF error rows taken at ideal trim codes leave out the real calibration's rounding and tap error
     - serious
     - rf measures each state with its trimmed pads one code up and one down and adds 0.015 dB a trimmed pad
     - error_4db to error_31.75db
   * - 10
     - Close decisions lean toward keeping the bit in both mux orders; pads 0.23 dB beyond the tap at tt
     - serious
     - Two causes, both following the tap side: the SR latch's memory and the strobe kick through the preamp's
       gate-drain capacitance on unequal mux paths. Buffered NAND SR latch, matched mux paths, second preamp stage
     - decision_threshold, function_typical, calibration_accuracy
   * - 11
     - Tap ratio 0.11 dB low, with the mux and preamp gate loading the sharing node
     - serious
     - The port follows vin before it joins the sharing capacitors, so its load never changes the decision's sign;
       unit counts reset
     - tap_ratio; tap errors printed by calibrate and trim_mc
   * - 12
     - The rf bench finds no operating point at tt and ss_cold (isolbox diode with both wells on 52 kohm)
     - serious
     - Nodesets removed; both wells float (a deep n-well tied to vdd doubled the line capacitance); refdiv's
       idle detector holds its sampling nodes at vss, and the rshunt option is gone; a fall-back to a transient
       operating point fails the bench
     - rf at every corner
   * - 13
     - Output return loss -8.7 dB, about 700 fF weighted toward the output end
     - serious
     - Capacitance cut to 598 fF at tt in three recorded attempts (design notes, section 3). The drawn pads add
       228 fF of wiring, and five more attempts did not bring the extracted core back (section 13)
     - return_loss_out, met on the extracted core after rows 21 and 22
   * - 14
     - p1db printed figures after a failed simulation
     - moderate
     - The deck checks the transient's stop time and every gain, and otherwise prints nothing and exits 1
     - compression; tests/test_p1db_measure.py
   * - 15
     - The preamp and taps benches never ran in CI, as no row named them
     - moderate
     - Rows of the project's own
     - preamp_gain, tap_ratio
   * - 16
     - tests/test_p1db_measure.py skipped itself without ngspice
     - moderate
     - It fails with a message
     - pytest in CI
   * - 17
     - signoff/pending held one wildcard over every row
     - moderate
     - One line a row, with its figure and corner
     - signoff/pending
   * - 18
     - Extracted views must reach the benches: a core drawn as one cell leaves no extracted pad
     - serious
     - Each pad a cell of its own, the pads the leaf blocks of lilstep.toml, the core its own analog configuration;
       the core extracted whole is listed beside the pads, so the RF benches simulate it and the model's pads are
       each extracted alone
     - signoff/core.toml (DRC, the extraction's device match, core_insertion_loss at four corners); the pads'
       [[cell]] entries in signoff/lilstep.toml
   * - 19
     - A pad's SPICE patch stops reaching any bench once the pads are drawn
     - moderate
     - The circuit fault that moves the model goes in a block that stays schematic
     - The fault preamp_half_load (the first stage's loads at half length) raises the model's comparator noise
       and is caught by comparator_noise at the hot corners. The layout fault trim_branch_short of
       signoff/core.toml is caught by the extraction's device match
   * - 20
     - The X-band variant was in no work item
     - moderate
     - Listed until built, and the README and the datasheet say that it is not built
     - signoff/pending: xband_variant
   * - 21
     - The drawn pads' wiring loses six binding rows: S22 -7.3 dB and S11 -9.5 dB at tt, the 4 dB state 0.73 dB off;
       line nets, the arms' inner nodes and the gate tracks each cost S22 on their own
     - serious
     - Four 0.25 nH series inductors after p0.5, p2, p4 and p8, and the trimmed pads' wiring cut by class (gate tracks
       by about half, inner nodes by 16 to 19 %, line by 14 %; design notes, sections 17 and 18). ``make extracted``
       prints the wiring of every class for every cell
     - return_loss_in, return_loss_out, error_4db to error_31.75db and insertion_loss on the core extracted whole
   * - 22
     - The RF corrections tried lowered the trimmed pads' attenuation and moved the error band further down
     - serious
     - Corrections centred on each state's band across the four corners, tried in turn and recorded (design notes,
       section 20); the code-0 resistors recentre the codes so that corrected codes stay inside 1 to 30
     - error_4db to error_31.75db; rf_code and trim_code rows
   * - 23
     - The inductors' own capacitance was in no budget (24 to 30 fF a loop with its leads)
     - serious
     - A Q of 10 needs a 16 um winding, which holds 26 fF in the narrowed cell; it is extracted from the drawn cell
       and the 0.25 nH loop was chosen over 0.2 nH by the rf bench (design notes, section 17)
     - inductor_q; the RF rows on the core extracted whole
   * - 24
     - Neither the project's extraction nor signoff's LVS could take a drawn inductor: Magic sees its winding as one
       wire, and L or R elements are refused as ideal
     - serious
     - The inductor is the kit's inductor2 PCell in a cell of its own, with the project's lumped model loaded through
       spice.include; the extraction cuts a slot across each winding in a copy of the layout, so that its two halves
       keep their capacitance on the two leads
     - signoff's LVS of ind0p25 in signoff/core.toml; tests/test_extract.py (one inductor, the core's four)
   * - 25
     - The sign-off rows would not see the extracted inductors
     - serious
     - ind0p25 is a leaf of signoff/lilstep.toml with its layout and extraction, the rf and model benches list it, and
       the model cascades each fixed two-port of the core in its place
     - model_agreement (0.024 dB at tt); tests/test_model.py (fixed two-ports, the core's order)
   * - 26
     - A 100 fF line budget cannot hold with rppd series elements in the small pads (p0.25 needs 74 um of width)
     - moderate
     - The small pads stay as drawn and the cut falls on the trimmed pads
     - ``make extracted`` wiring by class (the small pads unchanged at 126, 99, 89 and 91 fF)
   * - 27
     - The line's own inductance is not extracted (0.44 nH over the first 397 um)
     - moderate
     - The sign-off stays capacitance-only; ``make line-inductance`` estimates the line's inductance by Grover's
       formulas and reruns the rf bench. The inductor cells were narrowed, which cut the line from 1184 to 814 um
       and its estimate from 1.56 to 1.00 nH. With it, return loss at ss_hot is -9.4 dB (design notes, section 21)
     - ``make line-inductance``, outside CI, recorded in the README; tests/test_line_inductance.py and
       tests/test_core_layout.py (no shape inside a marker, each neighbour placed closest)
   * - 28
     - The rf bench loaded the mux outputs with a cap_cmim stand-in for the preamplifier when the netlist lacked it
     - moderate
     - The stand-in is gone; the rf and model benches load the mux with the real preamplifier, powered down, and fail
       when the netlist holds none
     - tests/test_model.py (a netlist without the preamp fails); the rf and model benches at every corner
   * - 29
     - mux, preamp and latch carried no estimated wire loads
     - moderate
     - Wire loads with their lengths and per-um figures, as in refdiv (design notes, section 22)
     - preamp_gain, tap_ratio, decision_threshold, comparator_offset, comparator_noise
   * - 30
     - The preamplifier settles 497 ns after power-up at ss_cold, after the first sample at 400 ns
     - serious
     - Eight power-up cycles, so the first sample comes at 800 ns and the first strobe at 1050 ns; 131 calibration
       cycles
     - preamp_powerup_margin (at least 250 ns before the first strobe, every corner); sequencer_bench;
       calibration_cycles
   * - 31
     - The phase error of the states at 6 GHz was 30 to 35 degrees and the 16 dB error at 8 GHz 1.2 to 1.4 dB
     - moderate
     - A 118 fF cap_cmim across each trimmed arm's code-0 resistor, a low-pass correction (design notes, section 19)
     - phase_error and error_16db_8ghz (stretch rows)
   * - 32
     - Every shunt arm returned to vss through a 0.3 um Metal2 track of 95 to 120 um (58 ohm with its two single Via1
       cuts), which the capacitance-only extraction left out; put back, the 8 dB pads' DC searches end at code 31
     - serious
     - A TopMetal1 and TopMetal2 return rail along every pad, a via farm and a TopMetal1 strap from each shunt
       switch's source, and the drawn resistance of every RF current path in the extracted netlists
       (``layout/resistance.py``, design notes section 23); 0.35 to 0.48 ohm from each source to the core's vss ports
     - every row on the extracted core; ``make extracted`` prints each return; fault thin_return (trim_code_p8);
       tests/test_resistance.py (strip of 0.3 um by 100 um Metal2, two via arrays, missing and garbled layouts)
   * - 33
     - The core's vss was one 0.6 um Metal1 rail labelled at its left end only, 154 ohm long
     - serious
     - vss pins on the return rail at both ends of the core beside rfin and rfout, and at both edges of every pad
     - the returns printed by ``make extracted``; every row on the extracted core
   * - 34
     - The line's resistance was not extracted (4.3 ohm over 814 um of 2 um TopMetal2 at DC)
     - moderate
     - The line's DC resistance between the cells' devices is in the extracted core, the series straps' too, and
       each series rppd is shortened by its two straps. TopMetal1 under the line took 1.1 ohm off but cost 0.4 dB of
       output match at tt, so it was dropped (design notes, section 23)
     - return_loss_in and return_loss_out at ss_hot, insertion_loss; ``make extracted`` prints the line
   * - 35
     - ngspice holds an ``ac=`` value over the whole sweep, so the inductor model carried its 6 GHz resistance at
       0.5 GHz, and ``make line-inductance`` gave the line its one-sided skin value at every frequency
     - serious
     - The inductor model's resistance follows frequency through an R-L branch fitted at 1.25 and 6 GHz; the
       extracted line holds its DC resistance. ``make line-inductance`` still gives its pieces the skin value
     - tests/test_inductor.py; inductor bench (R and Q at 0.5, 6 and 8 GHz); the line-inductance study stands in
       signoff/pending
   * - 36
     - The model cascaded the pads and inductors only, without the 316 um of line drawn in the core cell itself
     - serious
     - ``make extracted`` writes the bridges' resistance to ``build/extracted/core.links`` and the model cascades
       each as a series two-port in the core's order
     - model_agreement at every corner; tests/test_model.py (the links file, its order and its faults)
   * - 37
     - signoff refuses an inductor in an extracted netlist, so the line's inductance cannot enter the sign-off
     - moderate
     - Only resistors and capacitors are added to the extracted netlists; the line's inductance stays an estimate
       outside the sign-off
     - signoff/pending (the line-inductance study's return-loss figures)
