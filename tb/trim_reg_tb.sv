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
    .b2(code_first[2]), .b1(code_first[1]), .b0(code_first[0])
  );

  trim_reg second (
    .clk, .reset_n, .serial_in(serial_out_first), .load,
    .serial_out(serial_out_second),
    .b5(code_second[5]), .b4(code_second[4]), .b3(code_second[3]),
    .b2(code_second[2]), .b1(code_second[1]), .b0(code_second[0])
  );

  guavox_model model (.code(code_second), .vin, .bp, .lp);
  centre_meter meter (.vin, .bp);

  `include "bench_tasks.svh"

  // far code first, each MSB first; the codes on the pins must hold throughout
  task automatic shift_pair(input logic [5:0] far, input logic [5:0] near,
                            output logic [11:0] shifted_out);
    logic [11:0] pattern;
    logic [5:0] held_first;
    logic [5:0] held_second;
    pattern = {far, near};
    held_first = code_first;
    held_second = code_second;
    for (int i = 11; i >= 0; i--) begin
      serial_in = pattern[i];
      shifted_out[i] = serial_out_second;
      clock_edge();
      check(code_first === held_first && code_second === held_second,
            $sformatf("codes moved while shifting: %0d %0d, held %0d %0d",
                      code_second, code_first, held_second, held_first));
    end
  endtask

  task automatic load_pair();
    load = 1;
    clock_edge();
    load = 0;
  endtask

  logic [5:0] far;
  logic [5:0] near;
  logic [5:0] last_far;
  logic [5:0] last_near;
  logic [11:0] shifted_out;
  real fc_hz;
  real expected_hz;
  string params;

  function automatic real relative_error(input real value, input real reference);
    real error;
    error = value / reference - 1.0;
    return error < 0.0 ? -error : error;
  endfunction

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
    check(code_first === 6'd32 && code_second === 6'd32,
          $sformatf("reset codes %0d %0d", code_second, code_first));
    last_far = 6'd32;
    last_near = 6'd32;

    // every code on the far channel, a different one on the near channel
    for (int code = 0; code < 64; code++) begin
      far = code;
      near = code ^ 6'b101101;
      shift_pair(far, near, shifted_out);
      check(shifted_out === {last_far, last_near},
            $sformatf("chain shifted out %b, expected %b", shifted_out, {last_far, last_near}));
      check(serial_out_second === far[5] && serial_out_first === near[5],
            $sformatf("serial outputs %b %b before load", serial_out_second, serial_out_first));

      load_pair();
      check(code_second === far && code_first === near,
            $sformatf("loaded %0d %0d, expected %0d %0d", code_second, code_first, far, near));
      check(serial_out_second === far[5] && serial_out_first === near[5],
            $sformatf("serial outputs %b %b after load", serial_out_second, serial_out_first));
      last_far = far;
      last_near = near;

      // the centre must be the loaded code's own, which a neighbour misses by 1% or more
      // a wrong code 0 is left to the load check, because it leaves the model frozen, not ringing;
      // so is a code whose gm reads as off or was not measured (the lowest codes at some corners)
      if (code > 0 && !$isunknown(code_second) && code_second != 0 && model.centre_hz(far) > 0.0) begin
        // a wrong code that is off freezes the model, so it fails here rather than stopping the meter
        if (model.centre_hz(code_second) == 0.0) begin
          check(0, $sformatf("loaded code %0d is off, expected %0d", code_second, far));
          continue;
        end
        meter.measure(fc_hz);
        expected_hz = model.centre_hz(far);
        fc[code] = fc_hz;
        measured[code] = 1;
        check(fc_hz > 0.0 && relative_error(fc_hz, expected_hz) < CODE_TOLERANCE,
              $sformatf("fc %.2f Hz after loading code %0d, whose centre is %.2f Hz", fc_hz, far, expected_hz));
        $display("code %0d fc %.2f Hz", code, fc_hz);
      end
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
