// vlnggen maps the first bridge pin of a vector to its most significant bit,
// and its shim reads outputs through an int shift, so no vector may pass 32 bits.
// The generated model lists 8-bit ports ahead of 32-bit ones, so dout is declared first
// and comes first in the bridge. The switch selects, clr and the chops leave
// inverted, because a kit inverter follows each bridge.
module cunning_pair_logic (
  input  logic [16:0] din,
  output logic [7:0]  dout,
  output logic [31:0] dsel
);

  logic [6:0] q_e, q_o;
  logic [7:0] s1e, s1o, s2e, s2o;
  logic       clr, path, valid, chop_e, chop_o;
  logic [2:0] code;

  for (genvar k = 0; k < 7; k++) begin : g_therm
    assign q_e[k] = din[13-k];
    assign q_o[k] = din[6-k];
  end

  logic_core core (
    .lclk (din[16]),
    .half (din[15]),
    .rst_n(din[14]),
    .q_e, .q_o, .s1e, .s1o, .s2e, .s2o, .clr, .chop_e, .chop_o, .code, .path, .valid
  );

  for (genvar k = 0; k < 8; k++) begin : g_select
    assign dsel[31-k] = !s1e[k];
    assign dsel[23-k] = !s1o[k];
    assign dsel[15-k] = !s2e[k];
    assign dsel[7-k]  = !s2o[k];
  end

  assign dout = {!clr, !chop_e, !chop_o, code[0], code[1], code[2], path, valid};

endmodule
