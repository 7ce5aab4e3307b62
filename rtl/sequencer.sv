// ============================================================================
// sequencer.sv  Pad trim calibration and user attenuation control
// ============================================================================

`include "rf_correction.svh"

module sequencer #(
  parameter int CORRECTION_P16A = RF_CORRECTION_P16A,
  parameter int CORRECTION_P16B = RF_CORRECTION_P16B,
  parameter int CORRECTION_P8   = RF_CORRECTION_P8,
  parameter int CORRECTION_P4   = RF_CORRECTION_P4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] atten,
  input  logic       comp,
  input  logic       corr_en,
  output logic [7:0] en,
  output logic [4:0] t4,
  output logic [4:0] t8,
  output logic [4:0] t16a,
  output logic [4:0] t16b,
  output logic       sample,
  output logic       share,
  output logic       sel8,
  output logic       swap,
  output logic       muxen,
  output logic       strobe,
  output logic       pd,
  output logic       done,
  output logic       fail
);

  // ---- Types and constants ---------------------------------------------------

  typedef enum logic [1:0] {
    IDLE      = 2'd0,
    POWERUP   = 2'd1,
    CALIBRATE = 2'd2,
    FINISHED  = 2'd3
  } state_t;

  localparam logic [1:0] PAD_P16A = 2'd0;
  localparam logic [1:0] PAD_P16B = 2'd1;
  localparam logic [1:0] PAD_P8   = 2'd2;
  localparam logic [1:0] PAD_P4   = 2'd3;

  localparam logic [4:0] CODE_START    = 5'd16;
  localparam logic [2:0] POWERUP_LAST  = 3'd7;
  localparam logic [1:0] STEP_COMPARE  = 2'd2;

  // ---- Helpers ---------------------------------------------------------------

  function automatic logic [7:0] pad_enable(input logic [1:0] pad);
    case (pad)
      PAD_P16A: return 8'b0100_0000;
      PAD_P16B: return 8'b1000_0000;
      PAD_P8:   return 8'b0010_0000;
      default:  return 8'b0001_0000;
    endcase
  endfunction

  // Mean of two codes, rounded to the nearer code with ties to the even code
  function automatic logic [4:0] rounded_mean(input logic [4:0] a, input logic [4:0] b);
    logic [5:0] sum;
    logic [5:0] half;
    sum  = {1'b0, a} + {1'b0, b};
    half = sum >> 1;
    return 5'(half + (sum & half & 6'd1));
  endfunction

  function automatic logic [4:0] corrected(input logic [4:0] code, input int correction);
    int value;
    value = int'(code) - correction;
    if (value < 0)
      return 5'd0;
    else if (value > 31)
      return 5'd31;
    else
      return value[4:0];
  endfunction

  // ---- Reset synchronizer ----------------------------------------------------

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ---- State registers -------------------------------------------------------

  state_t          state;
  logic [2:0]      wait_count;
  logic [1:0]      pad;
  logic            order;
  logic [2:0]      bit_index;
  logic [1:0]      step;
  logic [4:0]      first_code;
  logic [3:0][4:0] code;
  logic            failed;

  state_t          state_next;
  logic [2:0]      wait_count_next;
  logic [1:0]      pad_next;
  logic            order_next;
  logic [2:0]      bit_index_next;
  logic [1:0]      step_next;
  logic [4:0]      first_code_next;
  logic [3:0][4:0] code_next;
  logic            failed_next;

  // ---- Next state ------------------------------------------------------------

  logic       keep;
  logic [4:0] trial;
  logic [4:0] decided;
  logic       search_end;
  logic       at_limit;

  assign keep  = order ? ~comp : comp;
  assign trial = code[pad];

  always_comb begin
    decided = trial;
    decided[bit_index] = keep;
    if (bit_index != 3'd0)
      decided[bit_index - 3'd1] = 1'b1;
  end

  assign search_end = (bit_index == 3'd0);
  assign at_limit   = (decided == 5'd0) || (decided == 5'd31);

  always_comb begin
    state_next      = state;
    wait_count_next = wait_count;
    pad_next        = pad;
    order_next      = order;
    bit_index_next  = bit_index;
    step_next       = step;
    first_code_next = first_code;
    code_next       = code;
    failed_next     = failed;

    case (state)
      IDLE: begin
        state_next      = POWERUP;
        wait_count_next = 3'd0;
      end

      POWERUP: begin
        wait_count_next = wait_count + 3'd1;
        if (wait_count == POWERUP_LAST) begin
          state_next     = CALIBRATE;
          pad_next       = PAD_P16A;
          order_next     = 1'b0;
          bit_index_next = 3'd4;
          step_next      = 2'd0;
        end
      end

      CALIBRATE: begin
        step_next = step + 2'd1;
        if (step == STEP_COMPARE) begin
          step_next      = 2'd0;
          code_next[pad] = decided;
          bit_index_next = bit_index - 3'd1;

          if (search_end) begin
            failed_next    = failed | at_limit;
            bit_index_next = 3'd4;
            if (!order) begin
              first_code_next = decided;
              code_next[pad]  = CODE_START;
              order_next      = 1'b1;
            end else begin
              code_next[pad] = rounded_mean(first_code, decided);
              order_next     = 1'b0;
              if (pad == PAD_P4)
                state_next = FINISHED;
              else
                pad_next = pad + 2'd1;
            end
          end
        end
      end

      default: ;
    endcase
  end

  // ---- Rising-edge registers -------------------------------------------------

  logic [7:0] en_calibrate;
  logic       sample_open;
  logic       strobe_arm;
  logic       calibrating_next;

  assign calibrating_next = (state_next == CALIBRATE);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      wait_count   <= 3'd0;
      pad          <= PAD_P16A;
      order        <= 1'b0;
      bit_index    <= 3'd4;
      step         <= 2'd0;
      first_code   <= CODE_START;
      code         <= {4{CODE_START}};
      failed       <= 1'b0;
      en_calibrate <= 8'd0;
      sample_open  <= 1'b0;
      strobe_arm   <= 1'b0;
      share        <= 1'b0;
      sel8         <= 1'b1;
      swap         <= 1'b0;
      muxen        <= 1'b0;
      pd           <= 1'b1;
      done         <= 1'b0;
    end else begin
      state        <= state_next;
      wait_count   <= wait_count_next;
      pad          <= pad_next;
      order        <= order_next;
      bit_index    <= bit_index_next;
      step         <= step_next;
      first_code   <= first_code_next;
      code         <= code_next;
      failed       <= failed_next;
      en_calibrate <= (calibrating_next && step_next != 2'd0) ? pad_enable(pad_next) : 8'd0;
      sample_open  <= calibrating_next && step_next == 2'd0;
      strobe_arm   <= calibrating_next && step_next == STEP_COMPARE;
      share        <= calibrating_next && step_next != 2'd0;
      sel8         <= (pad_next != PAD_P4);
      swap         <= order_next;
      muxen        <= (state_next == POWERUP) || calibrating_next;
      pd           <= (state_next == IDLE) || (state_next == FINISHED);
      done         <= (state_next == FINISHED);
    end

  // ---- Falling-edge registers ------------------------------------------------

  // Sampling opens and the latch fires on the falling edge, half a cycle
  // after the rising edge that set up the step.
  logic sample_closed;
  logic strobe_fire;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      sample_closed <= 1'b0;
      strobe_fire   <= 1'b0;
    end else begin
      sample_closed <= sample_open;
      strobe_fire   <= strobe_arm;
    end

  // ---- Outputs ---------------------------------------------------------------

  // Each pulse is the AND of a rising-edge and a falling-edge register that
  // never change together, so neither glitches.
  assign sample = sample_open & ~sample_closed;
  assign strobe = strobe_arm & strobe_fire;
  assign fail   = failed;

  // Pad controls are combinational after done so that the clock can stop.
  assign en = done ? {atten[6], atten[6], atten[5:0]} : en_calibrate;

  logic apply_correction;
  assign apply_correction = done & corr_en;

  assign t16a = apply_correction ? corrected(code[PAD_P16A], CORRECTION_P16A) : code[PAD_P16A];
  assign t16b = apply_correction ? corrected(code[PAD_P16B], CORRECTION_P16B) : code[PAD_P16B];
  assign t8   = apply_correction ? corrected(code[PAD_P8],   CORRECTION_P8)   : code[PAD_P8];
  assign t4   = apply_correction ? corrected(code[PAD_P4],   CORRECTION_P4)   : code[PAD_P4];

endmodule
