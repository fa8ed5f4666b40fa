// Testbench that does not compile, for tb/run_logic.sh

`timescale 1ns / 1ps

module logic_syntax_error_tb;
  initial begin
    $display("failures = 0")
    $finish(0);
  end
endmodule
