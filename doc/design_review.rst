Design review findings
======================

The findings of the review of the plan are kept in the table below with the run that covers each. No row is covered yet by a whole sign-off run.

========================================  ========  ===============================================  =====================================
Failing case                              Severity  Fix                                              Covered by
========================================  ========  ===============================================  =====================================
Bulk series switches fail 6 GHz match     serious   isolated p-wells for the large series switches   rf: return_loss_in, return_loss_out
Taps low, offset exceeds trim range       serious   2.5 mV offset budget, levels restated            trim_mc (not written), calibrate
16 dB DC error over budget                serious   taps half a step beyond nominal, mean rounded    trim_mc (not written)
Sampling and sharing on one edge          moderate  sampling opens at the falling edge               calibrate: tap errors
Preamplifier gain of 10 out of reach      moderate  gain of 6 at every corner                        preamp bench
Calibration level shifts each pad at RF   serious   small pads at the input end, shift printed       rf: shift figures, error rows
CI does not fit two cores                 moderate  CPU budget per bench                             CI time, not yet recorded
31.75 dB state at ss_cold                 serious   RF code correction per pad, rtl/rf_correction    rf with the correction file
RF rows use ideal codes                   serious   rows also run one code above and below           rf: err rows with tap budget
========================================  ========  ===============================================  =====================================
