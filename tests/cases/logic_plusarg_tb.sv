// Testbench that ends whole only when given +marker, for tb/run_logic.sh

`timescale 1ns / 1ps

module logic_plusarg_tb;
  initial begin
    if (!$test$plusargs("marker")) $fatal(1, "logic_plusarg_tb: no +marker");
    $display("failures = 0");
    $finish(0);
  end
endmodule
