Crossings
=========

The sign-off corners move transistors, resistors and capacitors together, with the supply low when the process
is slow and high when it is fast. The crossings below move them apart inside the specification's ranges (1.08 to
1.32 V, -40 to 85 C). Each block's shortest bench runs once at each crossing, outside CI, with
``make crossings``, which reads the crossings from ``mk/crossings.toml`` and writes the table at the end of this
page.

==============  =======  =====  ======  ==================  ===============================================
Crossing        Process  vdd    Temp    Resistors and caps  Case
==============  =======  =====  ======  ==================  ===============================================
ss_cold_bcs     ss       1.08   -40     bcs                 slow and cold, passives against transistors
ss_hot_bcs      ss       1.08   85      bcs                 slow and hot, passives against transistors
ff_hot_low      ff       1.08   85      bcs                 fast and hot at the low supply
ff_hot_low_wcs  ff       1.08   85      wcs                 fast and hot at the low supply, passives against
ff_hot_wcs      ff       1.32   85      wcs                 fast and hot, passives against transistors
ff_cold         ff       1.32   -40     bcs                 fast and cold
==============  =======  =====  ======  ==================  ===============================================

The benches are preamp (mux and preamplifier gain), trim (trim steps and range of the trimmed pads), rf (the RF
rows and the trim codes of the DC search), taps (reference divider), p1db (compression) and threshold (decision
threshold from refdiv through the latch). The whole-circuit calibration and the mismatch bench were not run at the
crossings.

Results
-------

The table comes from one ``make crossings`` run on 2026-12-22, two benches at a time, on the working tree that
became the commit named in the README's results, with the pads extracted from the drawn layout. Of 144 rows, 105
were met.

Every comparator row (preamp gain, tap ratio, decision threshold) and compression were met at every crossing, and
every trim code of the rf bench stayed inside 1 to 30. The RF rows that miss at the sign-off corners on the extracted
pads miss here too, by similar amounts (input and output return loss, the 4 dB error, and at the hot crossings the
31.75 dB error); they stand in signoff/pending with their corner figures, and design notes section 13 holds the
cause. The 16 dB error reached 1.21 dB at ff_hot_low against 1.2 dB, as it does at ff_hot. The stretch rows (phase
error, 16 dB error at 8 GHz) miss as at the corners.

trim_range fell to 1.26 to 1.40 dB at the slow and low-supply crossings against 1.5 dB. That row holds the trim's
nominal range at tt only, and the codes found at each crossing stayed inside 1 to 30, so the calibration still
reaches its target there. No block stopped working at any crossing, and nothing was mended for them.

.. include:: crossings_table.rst
