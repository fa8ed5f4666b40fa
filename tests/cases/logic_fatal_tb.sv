// Testbench that prints its figure and then stops on a fatal error, for tb/run_logic.sh

`timescale 1ns / 1ps

module logic_fatal_tb;
  initial begin
    $display("failures = 0");
    #10 $fatal(1, "model output is not a number");
  end
endmodule
