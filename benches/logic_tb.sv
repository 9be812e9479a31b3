// Self-checking testbench of the logic core. Random decisions from a fixed
// seed, with bursts of extreme codes that start at any point of the settle
// time, are checked after every lclk edge against a reference of the loop's
// rules. Prints the count of failed checks.

`timescale 1ns / 1ps

module logic_tb;

  localparam int EDGES = 4000;
  localparam int SETTLE = 24;
  localparam logic [2:0] MID_E = 3'd4;
  localparam logic [2:0] MID_O = 3'd3;

  logic       lclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       half = 1'b0;
  logic [6:0] q_e = '0, q_o = '0;
  logic [7:0] s1e, s1o, s2e, s2o;
  logic       clr, chop_e, chop_o, path, valid;
  logic [2:0] code;

  logic_core dut (.*);

  int failures = 0;
  int clears = 0;
  int returns = 0;
  int seed = 11;
  int edge_count = 0;

  // reference state
  logic [2:0] pointer_e = '0, pointer_o = '0;
  logic [2:0] older_e = MID_E, older_o = MID_O;
  int extreme_run = 0;
  int since_clear = 0;
  logic was_valid = 1'b0;
  logic was_clear = 1'b1;
  logic [2:0] decided;
  logic extreme;

  function automatic logic [7:0] run_of(input logic [2:0] start, input logic [2:0] count);
    logic [7:0] units = '0;
    for (int k = 0; k < count; k++) units[(start + k) % 8] = 1'b1;
    return units;
  endfunction

  // a run of ones, modulo 8, or none
  function automatic bit contiguous(input logic [7:0] units);
    int rises = 0;
    for (int k = 0; k < 8; k++) if (units[k] && !units[(k + 7) % 8]) rises++;
    return units == 8'h00 || units == 8'hff || rises == 1;
  endfunction

  function automatic logic [6:0] thermometer(input logic [2:0] count);
    return 7'((1 << count) - 1);
  endfunction

  task automatic expect_that(input bit condition, input string what);
    if (!condition) begin
      failures++;
      if (failures <= 10) $display("edge %0d: %s", edge_count, what);
    end
  endtask

  int burst_left = 0;

  // next decision: mostly mid-range codes, with bursts of 0 and 7
  task automatic draw(output logic [2:0] value);
    if (burst_left == 0 && ($unsigned($random(seed)) % 40) == 0)
      burst_left = 3 + $unsigned($random(seed)) % 12;
    if (burst_left > 0) begin
      burst_left--;
      value = ($unsigned($random(seed)) % 2) ? 3'd7 : 3'd0;
    end else begin
      value = 3'(1 + $unsigned($random(seed)) % 6);
    end
  endtask

  initial begin
    #1000;
    repeat (2) begin
      #7812 lclk = 1'b1;
      #7812 lclk = 1'b0;
    end
    #1000 rst_n = 1'b1;

    for (int n = 0; n < EDGES; n++) begin
      half = n[0] == 1'b0;
      draw(decided);
      if (half) q_e = thermometer(decided);
      else q_o = thermometer(decided);
      extreme = decided == 3'd0 || decided == 3'd7;
      #7812 lclk = 1'b1;
      edge_count++;
      #1;

      // an overload clear starts exactly at the eighth extreme decision in a
      // row, counted only while valid was high before the edge
      if (!was_clear && was_valid && extreme) extreme_run++;
      else extreme_run = 0;
      if (!was_clear) begin
        expect_that(clr == (extreme_run == 8), $sformatf("clr %0b after %0d extreme valid decisions", clr, extreme_run));
      end
      if (clr) extreme_run = 0;
      if (clr && !was_clear) clears++;

      // selects and code registers
      if (clr) begin
        expect_that(s1e == run_of(pointer_e, MID_E), "even DAC1 not held at 4 in a clear");
        expect_that(s1o == run_of(pointer_o, MID_O), "odd DAC1 not held at 3 in a clear");
        expect_that(s2e == 8'b1 << MID_E, "even DAC2 not held at 4 in a clear");
        expect_that(s2o == 8'b1 << MID_O, "odd DAC2 not held at 3 in a clear");
        older_e = MID_E;
        older_o = MID_O;
      end else if (half) begin
        expect_that(contiguous(s1e), $sformatf("even DAC1 %b not contiguous", s1e));
        expect_that(s1e == run_of(pointer_e, older_e), $sformatf("even DAC1 %b, expected %0d units from %0d", s1e, older_e, pointer_e));
        expect_that(s2e == 8'b1 << decided, $sformatf("even DAC2 %b, newest code %0d", s2e, decided));
        pointer_e = pointer_e + older_e;
        older_e = decided;
      end else begin
        expect_that(contiguous(s1o), $sformatf("odd DAC1 %b not contiguous", s1o));
        expect_that(s1o == run_of(pointer_o, older_o), $sformatf("odd DAC1 %b, expected %0d units from %0d", s1o, older_o, pointer_o));
        expect_that(s2o == 8'b1 << decided, $sformatf("odd DAC2 %b, newest code %0d", s2o, decided));
        pointer_o = pointer_o + older_o;
        older_o = decided;
      end

      // the first SETTLE codes after the end of a clear are not valid
      if (clr) since_clear = 0;
      else since_clear++;
      expect_that(valid == (since_clear > SETTLE), $sformatf("valid %0b, %0d codes after a clear", valid, since_clear));
      if (valid && !was_valid) returns++;
      if (valid) expect_that(code == decided && path == !half, "stream code or path");

      was_valid = valid;
      was_clear = clr;
      #7811 lclk = 1'b0;
    end

    // the bench must have seen overload clears and valid coming back
    expect_that(clears >= 3, $sformatf("only %0d overload clears", clears));
    expect_that(returns >= clears, "valid did not return after every clear");
    $display("clears = %0d", clears);
    $display("valid_returns = %0d", returns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
