`timescale 1ns/1ps

module trim_reg_tb;

  localparam real PERIOD = 1000.0;

  // lowest and highest bank centres to be placed, and the codes that must bracket 1 kHz
  localparam real LOWEST_BANK_HZ = 772.9;
  localparam real HIGHEST_BANK_HZ = 1386.3;
  localparam real TRIM_HZ = 1000.0;
  localparam int TRIM_LOWEST = 20;
  localparam int TRIM_HIGHEST = 45;

  // adjacent codes differ by 1% or more in centre, the meter by 1e-5
  localparam real CODE_TOLERANCE = 1.0e-3;

  logic clk = 0;
  logic reset_n;
  logic serial_in = 0;
  logic load = 0;
  logic serial_out_first;
  logic serial_out_second;
  logic [5:0] code_first;
  logic [5:0] code_second;
  logic rng_first;
  logic rng_second;
  logic q_first;
  logic q_second;

  // each channel's word in shift order: q, rng, b5 to b0
  wire [7:0] word_first = {q_first, rng_first, code_first};
  wire [7:0] word_second = {q_second, rng_second, code_second};

  real vin;
  real bp;
  real lp;
  real fc [1:63];
  bit measured [1:63];
  int lowest;

  int checks = 0;
  int failures = 0;

  // two channels of a bank, chained
  trim_reg first (
    .clk, .reset_n, .serial_in, .load,
    .serial_out(serial_out_first),
    .b5(code_first[5]), .b4(code_first[4]), .b3(code_first[3]),
    .b2(code_first[2]), .b1(code_first[1]), .b0(code_first[0]),
    .rng(rng_first), .q(q_first)
  );

  trim_reg second (
    .clk, .reset_n, .serial_in(serial_out_first), .load,
    .serial_out(serial_out_second),
    .b5(code_second[5]), .b4(code_second[4]), .b3(code_second[3]),
    .b2(code_second[2]), .b1(code_second[1]), .b0(code_second[0]),
    .rng(rng_second), .q(q_second)
  );

  guavox_model model (.code(code_second), .rng(rng_second), .q(q_second), .vin, .bp, .lp);
  centre_meter meter (.vin, .bp);

  `include "bench_tasks.svh"

  // far word first, each q first; the words on the pins must hold throughout
  task automatic shift_pair(input logic [7:0] far, input logic [7:0] near,
                            output logic [15:0] shifted_out);
    logic [15:0] pattern;
    logic [7:0] held_first;
    logic [7:0] held_second;
    pattern = {far, near};
    held_first = word_first;
    held_second = word_second;
    for (int i = 15; i >= 0; i--) begin
      serial_in = pattern[i];
      shifted_out[i] = serial_out_second;
      clock_edge();
      check(word_first === held_first && word_second === held_second,
            $sformatf("words moved while shifting: %b %b, held %b %b",
                      word_second, word_first, held_second, held_first));
    end
  endtask

  task automatic load_pair();
    load = 1;
    clock_edge();
    load = 0;
  endtask

  logic [7:0] far;
  logic [7:0] near;
  logic [7:0] last_far;
  logic [7:0] last_near;
  real fc_hz;
  real expected_hz;
  string params;

  function automatic real relative_error(input real value, input real reference);
    real error;
    error = value / reference - 1.0;
    return error < 0.0 ? -error : error;
  endfunction

  // the chain must give back the previous words, and the load edge take the new ones
  task automatic shift_and_load(input logic [7:0] far, input logic [7:0] near);
    logic [15:0] shifted_out;
    shift_pair(far, near, shifted_out);
    check(shifted_out === {last_far, last_near},
          $sformatf("chain shifted out %b, expected %b", shifted_out, {last_far, last_near}));
    check(serial_out_second === far[7] && serial_out_first === near[7],
          $sformatf("serial outputs %b %b before load", serial_out_second, serial_out_first));

    load_pair();
    check(word_second === far && word_first === near,
          $sformatf("loaded %b %b, expected %b %b", word_second, word_first, far, near));
    check(serial_out_second === far[7] && serial_out_first === near[7],
          $sformatf("serial outputs %b %b after load", serial_out_second, serial_out_first));
    last_far = far;
    last_near = near;
  endtask

  initial begin
    // from unknown to low, an edge the flops see at power-up
    reset_n = 0;
    $timeformat(-6, 1, " us", 0);
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "trim_reg_tb: no +params=FILE");
    model.load_params(params);
    $display("model parameters %s", params);

    #(PERIOD) reset_n = 1;
    #(PERIOD);
    check(word_first === 8'd32 && word_second === 8'd32,
          $sformatf("reset words %b %b", word_second, word_first));
    last_far = 8'd32;
    last_near = 8'd32;

    // every code on the far channel in the 1 kHz range at Q3 = 2.6, where the model's centres apply
    // a different code on the near channel, with its mode bits cycling through all four
    for (int code = 0; code < 64; code++) begin
      far = {2'b00, 6'(code)};
      near = {2'(code >> 2), 6'(code) ^ 6'b101101};
      shift_and_load(far, near);

      // the centre must be the loaded code's own, which a neighbour misses by 1% or more
      // a wrong code 0 is left to the load check, because it leaves the model frozen, not ringing;
      // so is a code whose gm reads as off or was not measured (the lowest codes at some corners)
      if (code > 0 && !$isunknown(code_second) && code_second != 0 && model.centre_hz(code) > 0.0) begin
        // a wrong code that is off freezes the model, so it fails here rather than stopping the meter
        if (model.centre_hz(code_second) == 0.0) begin
          check(0, $sformatf("loaded code %0d is off, expected %0d", code_second, code));
          continue;
        end
        meter.measure(fc_hz);
        expected_hz = model.centre_hz(code);
        fc[code] = fc_hz;
        measured[code] = 1;
        check(fc_hz > 0.0 && relative_error(fc_hz, expected_hz) < CODE_TOLERANCE,
              $sformatf("fc %.2f Hz after loading code %0d, whose centre is %.2f Hz", fc_hz, code, expected_hz));
        $display("code %0d fc %.2f Hz", code, fc_hz);
      end
    end

    // every mode on the far channel, the opposite one on the near channel
    for (int mode = 0; mode < 4; mode++) begin
      far = {2'(mode), 6'(29 + mode)};
      near = {2'(~mode), 6'(45 - mode)};
      shift_and_load(far, near);
    end

    // centre rising with the code, over the bank's range
    // codes under 4 may be off, or unmeasured in a transistor run, and then have no centre
    for (int code = 1; code < 64; code++)
      if (model.centre_hz(code) > 0.0 || code >= 4)
        check(measured[code], $sformatf("no centre at code %0d", code));
    for (int code = 2; code < 64; code++)
      if (measured[code] && measured[code - 1])
        check(fc[code] > fc[code - 1],
              $sformatf("fc %.2f Hz at code %0d not above %.2f Hz at code %0d",
                        fc[code], code, fc[code - 1], code - 1));
    check(fc[TRIM_LOWEST] < TRIM_HZ && fc[TRIM_HIGHEST] > TRIM_HZ,
          $sformatf("1 kHz outside codes %0d to %0d: %.2f and %.2f Hz",
                    TRIM_LOWEST, TRIM_HIGHEST, fc[TRIM_LOWEST], fc[TRIM_HIGHEST]));
    lowest = 1;
    while (lowest < 4 && !measured[lowest]) lowest++;
    check(fc[lowest] < LOWEST_BANK_HZ && fc[63] > HIGHEST_BANK_HZ,
          $sformatf("bank centres out of range: %.2f to %.2f Hz", fc[lowest], fc[63]));

    $display("result checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
