module logic_core #(
  parameter int SETTLE = 24,
  parameter int START_CLEAR = 32,
  parameter int OVERLOAD_CLEAR = 2
) (
  input  logic       lclk,
  input  logic       rst_n,
  input  logic       half,
  input  logic [6:0] q_e,
  input  logic [6:0] q_o,
  output logic [7:0] s1e,
  output logic [7:0] s1o,
  output logic [7:0] s2e,
  output logic [7:0] s2o,
  output logic       clr,
  output logic       chop_e,
  output logic       chop_o,
  output logic [2:0] code,
  output logic       path,
  output logic       valid
);

  localparam logic [2:0] MID_E = 3'd4;
  localparam logic [2:0] MID_O = 3'd3;

  function automatic logic [2:0] count_ones(input logic [6:0] therm);
    logic [2:0] sum;
    sum = '0;
    for (int k = 0; k < 7; k++) sum = sum + {2'b00, therm[k]};
    return sum;
  endfunction

  // units pointer .. pointer+count-1, modulo 8
  function automatic logic [7:0] dwa_units(input logic [2:0] pointer, input logic [2:0] count);
    logic [15:0] run;
    run = {8'h00, 8'hff >> (4'd8 - {1'b0, count})} << pointer;
    return run[7:0] | run[15:8];
  endfunction

  function automatic logic [7:0] one_hot(input logic [2:0] value);
    return 8'b1 << value;
  endfunction

  logic [2:0] taken;
  logic       overload;
  logic       trip;
  logic [2:0] overload_count;
  logic [6:0] clear_left, clear_next;
  logic       clr_next;
  logic [4:0] settle_count;
  logic [2:0] last_e, last_o;
  logic [2:0] pointer_e, pointer_o;

  assign taken    = count_ones(half ? q_e : q_o);
  assign overload = (taken == 3'd0) || (taken == 3'd7);
  assign trip     = valid && overload && (overload_count == 3'd7);

  // clear counts lclk edges, two per path period; the one after reset lasts
  // until the common-mode loops of both OTAs have settled
  always_comb begin
    if (clear_left != '0) clear_next = clear_left - 7'd1;
    else if (trip) clear_next = 7'(OVERLOAD_CLEAR);
    else clear_next = '0;
  end
  assign clr_next = (clear_next != '0);

  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      clear_left <= 7'(START_CLEAR);
      clr        <= 1'b1;
    end else begin
      clear_left <= clear_next;
      clr        <= clr_next;
    end
  end

  // eight extreme decisions in a row, counted only while the codes are valid
  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) overload_count <= '0;
    else if (clr_next || !valid || !overload) overload_count <= '0;
    else overload_count <= overload_count + 3'd1;
  end

  // selects and code registers
  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      last_e    <= MID_E;
      last_o    <= MID_O;
      pointer_e <= '0;
      pointer_o <= '0;
      s1e       <= dwa_units(3'd0, MID_E);
      s1o       <= dwa_units(3'd0, MID_O);
      s2e       <= one_hot(MID_E);
      s2o       <= one_hot(MID_O);
    end else if (clr_next) begin
      last_e <= MID_E;
      last_o <= MID_O;
      s1e    <= dwa_units(pointer_e, MID_E);
      s1o    <= dwa_units(pointer_o, MID_O);
      s2e    <= one_hot(MID_E);
      s2o    <= one_hot(MID_O);
    end else if (half) begin
      s2e       <= one_hot(taken);
      s1e       <= dwa_units(pointer_e, last_e);
      pointer_e <= pointer_e + last_e;
      last_e    <= taken;
    end else begin
      s2o       <= one_hot(taken);
      s1o       <= dwa_units(pointer_o, last_o);
      pointer_o <= pointer_o + last_o;
      last_o    <= taken;
    end
  end

  // chopper integrator: the feedback pair of the path entering phase A
  // changes sides at every lclk of that path, clear or not
  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      chop_e <= 1'b0;
      chop_o <= 1'b0;
    end else if (half) begin
      chop_e <= !chop_e;
    end else begin
      chop_o <= !chop_o;
    end
  end

  // output stream
  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      code         <= '0;
      path         <= 1'b0;
      valid        <= 1'b0;
      settle_count <= '0;
    end else begin
      code <= taken;
      path <= !half;
      if (clr) begin
        settle_count <= '0;
        valid        <= 1'b0;
      end else if (clr_next) begin
        valid <= 1'b0;
      end else if (!valid) begin
        settle_count <= settle_count + 5'd1;
        valid        <= (settle_count == 5'(SETTLE - 1));
      end
    end
  end

endmodule
