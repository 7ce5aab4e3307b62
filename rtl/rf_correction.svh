// ============================================================================
// rf_correction.svh  RF code correction of each trimmed pad
// ============================================================================

// Every state's attenuation falls with frequency, so each trimmed pad is set
// above its calibration-level code by about half of its state's fall over
// 0.5 to 6 GHz. The sequencer subtracts these values from the calibrated
// codes, so a negative value raises the code and the attenuation.

localparam int RF_CORRECTION_P16A = 2;
localparam int RF_CORRECTION_P16B = 1;
localparam int RF_CORRECTION_P8   = 1;
localparam int RF_CORRECTION_P4   = 5;
