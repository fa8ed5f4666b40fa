// Single-vector wrapper of parq_tmc for ngspice d_cosim

`timescale 1ns / 1ps

module parq_tmc_cosim (
    input  logic [2:0] in_bits,
    output logic [1:0] out_bits
);

  // d_cosim gives the first node of each list to the vector's MSB
  parq_tmc controller (
      .tm_clk  (in_bits[2]),
      .tm_data (in_bits[1]),
      .rst_n   (in_bits[0]),
      .pass_on (out_bits[1]),
      .sense_on(out_bits[0])
  );

endmodule
