// ============================================================================
// rf_correction.svh  RF code correction of each trimmed pad
// ============================================================================

localparam int RF_CORRECTION_P16A = 0;
localparam int RF_CORRECTION_P16B = 0;
localparam int RF_CORRECTION_P8 = 0;
localparam int RF_CORRECTION_P4 = 0;
