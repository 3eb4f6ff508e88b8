`timescale 1ns/1ps

module trim_reg_reset_tb;

  localparam real PERIOD = 1000.0;

  // q, rng and the code after reset: 1 kHz range, Q3 = 2.6, code 32
  localparam logic [7:0] RESET_WORD = {1'b0, 1'b0, 6'd32};

  logic clk = 1'bx;
  logic reset_n = 1'bx;
  logic serial_in = 1'bx;
  logic load = 1'bx;
  logic serial_out;
  logic b5, b4, b3, b2, b1, b0;
  logic rng, q;

  int checks = 0;
  int failures = 0;
  bit reset_seen = 0;

  trim_reg dut (.clk, .reset_n, .serial_in, .load, .serial_out, .b5, .b4, .b3, .b2, .b1, .b0, .rng, .q);

  wire [7:0] word = {q, rng, b5, b4, b3, b2, b1, b0};
  wire [8:0] outputs = {serial_out, word};

  `include "bench_tasks.svh"

  // any unknown output once reset has been asserted is a failure
  always @(outputs)
    if (reset_seen)
      check(!$isunknown(outputs), $sformatf("output %b", outputs));

  initial begin
    $timeformat(-6, 1, " us", 0);

    // reset asserted while every other input is unknown and the clock runs
    #(PERIOD) reset_n = 0;
    #1 reset_seen = 1;
    check(!$isunknown(outputs), $sformatf("output %b just after reset", outputs));
    for (int i = 0; i < 3; i++) clock_edge();
    check(outputs === {1'b0, RESET_WORD}, $sformatf("output %b under reset", outputs));

    // released, then a load without shifting keeps the reset word
    load = 0;
    serial_in = 0;
    #(PERIOD) reset_n = 1;
    load = 1;
    clock_edge();
    load = 0;
    check(outputs === {1'b0, RESET_WORD}, $sformatf("output %b after an empty load", outputs));

    // q and rng set with code 21, then reset without a clock returns the reset word
    for (int i = 7; i >= 0; i--) begin
      serial_in = 8'b11_010101 >> i;
      clock_edge();
    end
    load = 1;
    clock_edge();
    load = 0;
    check(outputs === {1'b1, 8'b11_010101}, $sformatf("output %b after loading q, rng and 21", outputs));
    #(PERIOD / 4) reset_n = 0;
    #1 check(outputs === {1'b0, RESET_WORD}, $sformatf("output %b after a reset without clock", outputs));
    #(PERIOD) reset_n = 1;
    #(PERIOD);

    $display("result checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
