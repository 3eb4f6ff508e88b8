`timescale 1ns/1ps

module trim_reg (
  input  logic clk,
  input  logic reset_n,
  input  logic serial_in,
  input  logic load,
  output logic serial_out,
  output logic b5,
  output logic b4,
  output logic b3,
  output logic b2,
  output logic b1,
  output logic b0
);

  localparam logic [5:0] RESET_CODE = 6'd32;

  logic [5:0] shift;
  logic [5:0] code;

  // shift holds while load is high, so the load edge takes exactly the bits shifted in
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      shift <= RESET_CODE;
    else if (!load)
      shift <= {shift[4:0], serial_in};
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      code <= RESET_CODE;
    else if (load)
      code <= shift;
  end

  assign serial_out = shift[5];
  assign {b5, b4, b3, b2, b1, b0} = code;

endmodule
