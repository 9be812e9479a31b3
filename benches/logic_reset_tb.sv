// Reset test of the logic as ngspice runs it: rst_n low from time zero, the
// comparator inputs unknown until reset is released, then random decisions.
// Prints the count of output bits that are x or z at the checks.

`timescale 1ns / 1ps

module logic_reset_tb;

  logic [16:0] din;
  logic [7:0]  dout;
  logic [31:0] dsel;
  int unknown = 0;
  int checks = 0;
  int seed = 5;

  cunning_pair_logic dut (.din, .dout, .dsel);

  function automatic int unknown_bits(input logic [39:0] bits);
    int count = 0;
    for (int k = 0; k < 40; k++) if (bits[k] === 1'bx || bits[k] === 1'bz) count++;
    return count;
  endfunction

  task automatic check();
    unknown += unknown_bits({dout, dsel});
    checks++;
  endtask

  function automatic logic [6:0] thermometer(input int code);
    return 7'((1 << code) - 1);
  endfunction

  initial begin
    din = 'x;
    din[14] = 1'b0;
    #1 check();

    // edges under reset with unknown decisions
    for (int n = 0; n < 4; n++) begin
      din[15] = n[0];
      #7812 din[16] = 1'b1;
      #1 check();
      #7812 din[16] = 1'b0;
      #1 check();
    end

    // release, then decisions from a fixed seed
    din[13:0] = '0;
    din[14] = 1'b1;
    #1 check();
    for (int n = 0; n < 200; n++) begin
      din[15] = n[0];
      din[13:7] = thermometer($unsigned($random(seed)) % 8);
      din[6:0] = thermometer($unsigned($random(seed)) % 8);
      #7812 din[16] = 1'b1;
      #1 check();
      #7812 din[16] = 1'b0;
      #1 check();
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
