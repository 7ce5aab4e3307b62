// ============================================================================
// sequencer_cosim.sv  Sequencer wrapper for ngspice d_cosim (Icarus)
// ============================================================================

`timescale 1ns / 1ps

// Element k of each d_cosim vector is bit k of the port below, with the
// ports in this order. The ivlng shim passes at most 32 bits a port, so the
// 37 outputs take two ports.
module sequencer_cosim (
  input  logic [0:10] inputs,
  output logic [0:16] controls,
  output logic [0:19] trims
);

  logic [6:0] atten;
  logic [7:0] en;
  logic [4:0] t4;
  logic [4:0] t8;
  logic [4:0] t16a;
  logic [4:0] t16b;

  assign atten = {inputs[10], inputs[9], inputs[8], inputs[7], inputs[6], inputs[5], inputs[4]};

  sequencer core (
    .clk     (inputs[0]),
    .rst_n   (inputs[1]),
    .atten   (atten),
    .comp    (inputs[2]),
    .corr_en (inputs[3]),
    .en      (en),
    .t4      (t4),
    .t8      (t8),
    .t16a    (t16a),
    .t16b    (t16b),
    .sample  (controls[8]),
    .share   (controls[9]),
    .sel8    (controls[10]),
    .swap    (controls[11]),
    .muxen   (controls[12]),
    .strobe  (controls[13]),
    .pd      (controls[14]),
    .done    (controls[15]),
    .fail    (controls[16])
  );

  for (genvar i = 0; i < 8; i++) begin : gen_en
    assign controls[i] = en[i];
  end

  for (genvar i = 0; i < 5; i++) begin : gen_trim
    assign trims[i]      = t4[i];
    assign trims[5 + i]  = t8[i];
    assign trims[10 + i] = t16a[i];
    assign trims[15 + i] = t16b[i];
  end

endmodule
