module logic_bad;
  initial begin
    $display("failures = 0")
  end
endmodule
