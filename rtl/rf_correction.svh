// ============================================================================
// rf_correction.svh  RF code correction of each trimmed pad
// ============================================================================

// The calibration level raises the bypass switches' on-resistance, so each
// trimmed pad reads more attenuation at RF than at the level. The sequencer
// subtracts these codes from the calibrated ones, which centres each state's
// error band over 0.5 to 6 GHz across the corners (rf bench).

localparam int RF_CORRECTION_P16A = 2;
localparam int RF_CORRECTION_P16B = 1;
localparam int RF_CORRECTION_P8   = 1;
localparam int RF_CORRECTION_P4   = 5;
