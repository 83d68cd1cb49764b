// Serial trim register for the bandgap reference of KISAL.
`timescale 1ns / 1ps

module kisal_trim (
  input  logic       clk,
  input  logic       rst_n,  // asynchronous assert
  input  logic       sdi,
  input  logic       load,
  output logic [4:0] trim
);

  localparam logic [4:0] MidCode = 5'b10000;

  logic [4:0] shift;
  logic [4:0] hold;

  // SHIFT REGISTER
  // The first bit shifted in ends in bit 4, so a code is sent MSB first.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) shift <= MidCode;
    else        shift <= {shift[3:0], sdi};
  end

  // HOLDING REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)    hold <= MidCode;
    else if (load) hold <= shift;
  end

  assign trim = hold;

endmodule
