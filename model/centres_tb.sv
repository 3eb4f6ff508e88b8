`timescale 1ns/1ps

// centre of every code from 1 to 63: +params=FILE +centres=FILE, lines `code fc_hz`
module centres_tb #(
  parameter real STEP_NS = 10000.0
);

  logic [5:0] code;
  real vin, bp, lp, fc_hz;
  string params_path, centres_path;
  integer fd;

  guavox_model #(.STEP_NS(STEP_NS)) model (.code(code), .vin(vin), .bp(bp), .lp(lp));
  centre_meter #(.STEP_NS(STEP_NS)) meter (.vin(vin), .bp(bp));

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "centres_tb: no +params=FILE");
    if (!$value$plusargs("centres=%s", centres_path)) $fatal(1, "centres_tb: no +centres=FILE");
    model.load_params(params_path);
    fd = $fopen(centres_path, "w");
    if (fd == 0) $fatal(1, "centres_tb: can't write %s", centres_path);

    // a code whose gm reads as off has no centre, and is left out
    for (int value = 1; value < 64; value++) begin
      if (model.centre_hz(value) == 0.0) continue;
      code = value;
      meter.measure(fc_hz);
      if (!(fc_hz > 0.0)) $fatal(1, "centres_tb: no centre at code %0d", value);
      $fdisplay(fd, "%0d %.9g", value, fc_hz);
    end
    $fclose(fd);
    $finish;
  end

endmodule
