// ============================================================================
// rf_correction.svh  RF code correction of each trimmed pad
// ============================================================================

// The calibration level's shift at RF partly cancels the states' fall of
// error with frequency, so every RF error row was lowest with no correction
// (rf bench, all four corners). The values stay here to be set per pad.

localparam int RF_CORRECTION_P16A = 0;
localparam int RF_CORRECTION_P16B = 0;
localparam int RF_CORRECTION_P8 = 0;
localparam int RF_CORRECTION_P4 = 0;
