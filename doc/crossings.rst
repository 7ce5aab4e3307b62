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

The table comes from one ``make crossings`` run on 2026-12-23, two benches at a time, with the core extracted whole
from the drawn layout, on commit 940d9a7, before the core's drawn vss return and drawn resistance. The shipped core
has not been run at the crossings. Of 150 rows, 140 were met.

Every binding RF row was met at every crossing: insertion loss 3.77 to 4.82 dB, input return loss -13.27 to -11.28
dB, output return loss -11.39 to -10.89 dB, and the errors of the 4, 8, 16 and 31.75 dB states at most 0.37, 0.33,
0.57 and 1.23 dB. Every comparator row (preamp gain, power-up margin, tap ratio, decision threshold) and compression
were met, and every trim code of the rf bench stayed inside 1 to 30. The tap ratio reached -0.0137 dB at ff_hot_low
and the decision threshold 0.092 mV at ss_cold_bcs, against 0.015 dB and 0.1 mV.

The stretch row phase_error missed at five crossings, up to 9.1 degrees at ss_hot_bcs and 8.6 degrees at
ff_hot_wcs, because the phase-correction capacitors move with the capacitor corner while the resistors and switches
they balance move with theirs. trim_range fell to 1.24 to 1.49 dB at five crossings against 1.5 dB. That row holds
the trim's nominal range at tt only, and the codes found at each crossing stayed inside 1 to 30, so the calibration
still reaches its target there. No block stopped working at any crossing, and nothing was mended for them.

.. include:: crossings_table.rst
