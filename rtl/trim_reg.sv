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
  output logic b0,
  output logic rng,
  output logic q
);

  // q, rng, then the code; 1 kHz range, Q3 = 2.6 and code 32 at reset
  localparam logic [7:0] RESET_WORD = {1'b0, 1'b0, 6'd32};

  logic [7:0] shift;
  logic [7:0] held;

  // shift holds while load is high, so the load edge takes exactly the bits shifted in
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      shift <= RESET_WORD;
    else if (!load)
      shift <= {shift[6:0], serial_in};
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      held <= RESET_WORD;
    else if (load)
      held <= shift;
  end

  assign serial_out = shift[7];
  assign {q, rng, b5, b4, b3, b2, b1, b0} = held;

endmodule
