Design review
=============

The plan was reviewed before any design work, then reread with two more cases, and the first cut was reviewed
from its netlists, a sign-off run at four corners and the calibration transient's waveforms at tt. Each finding is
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
     - Wrong for this design: the level's shift is positive and the states' error falls with frequency, so a
       fixed code correction made every row worse (design notes, section 4). The sequencer keeps the correction,
       set to 0
     - error_31.75db (1.25 dB at ss_cold, the worst of four corners)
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
     - return_loss_out, missed on the extracted core and listed in signoff/pending; phase compensation of the
       large pads is not built yet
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
