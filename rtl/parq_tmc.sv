// Test-mode controller of the PARQ regulator. The interface idles while
// tm_data is low, and a 1 sampled on a rising tm_clk starts a frame of 16
// more bits, MSB first: the key A5 hex, six zero bits and the 2-bit mode code.
// On the last bit a frame with the right key and zero bits sets the mode from
// its code, and any other complete frame returns the mode to normal.

`timescale 1ns / 1ps

module parq_tmc (
    input  logic tm_clk,
    input  logic tm_data,
    input  logic rst_n,
    output logic pass_on,
    output logic sense_on
);

  localparam logic [7:0] KEY = 8'hA5;
  localparam logic [1:0] MODE_PASS = 2'b01;
  localparam logic [1:0] MODE_SENSE = 2'b10;

  logic        busy;
  logic [ 3:0] count;
  logic [14:0] shift;
  logic [15:0] frame;
  logic        unlocked;

  // Whole frame as it stands on its last bit
  assign frame    = {shift, tm_data};
  assign unlocked = (frame[15:8] == KEY) && (frame[7:2] == 6'b0);

  // Frame receiver
  always_ff @(posedge tm_clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      count <= 4'd0;
      shift <= 15'd0;
    end else if (!busy) begin
      busy  <= tm_data;
      count <= 4'd0;
    end else begin
      shift <= frame[14:0];
      count <= count + 4'd1;
      if (count == 4'd15) busy <= 1'b0;
    end
  end

  // Mode registers
  always_ff @(posedge tm_clk or negedge rst_n) begin
    if (!rst_n) begin
      pass_on  <= 1'b0;
      sense_on <= 1'b0;
    end else if (busy && count == 4'd15) begin
      pass_on  <= unlocked && (frame[1:0] == MODE_PASS);
      sense_on <= unlocked && (frame[1:0] == MODE_SENSE);
    end
  end

endmodule
