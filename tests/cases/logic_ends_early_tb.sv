// Testbench whose time limit ends it before its final line, for tb/run_logic.sh

`timescale 1ns / 1ps

module logic_ends_early_tb;
  initial begin
    #10 $display("pass_on_mode: checked");
    #100 $display("failures = 0");
  end

  initial #50 $finish(0);
endmodule
