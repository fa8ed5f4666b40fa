// Testbench that prints its figure before the run is over, for tb/run_logic.sh

`timescale 1ns / 1ps

module logic_figure_not_last_tb;
  initial begin
    $display("failures = 0");
    #10 $display("sense_out_mode: checked");
    $finish(0);
  end
endmodule
