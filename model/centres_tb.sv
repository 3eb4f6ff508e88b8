`timescale 1ns/1ps

// centre of every code from 1 to 63 in each range: +params=FILE, +centres=FILE for the 1 kHz range
// and +centres_4k=FILE for the 4 kHz range, lines `code fc_hz`
module centres_tb #(
  parameter real STEP_NS = 10000.0
);

  logic [5:0] code;
  logic rng, q;
  real vin, bp, lp, fc_hz;
  string params_path, centres_path, centres_4k_path;
  integer fd;

  guavox_model #(.STEP_NS(STEP_NS)) model (.code(code), .rng(rng), .q(q), .vin(vin), .bp(bp), .lp(lp));
  centre_meter #(.STEP_NS(STEP_NS)) meter (.vin(vin), .bp(bp));

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "centres_tb: no +params=FILE");
    if (!$value$plusargs("centres=%s", centres_path)) $fatal(1, "centres_tb: no +centres=FILE");
    if (!$value$plusargs("centres_4k=%s", centres_4k_path)) $fatal(1, "centres_tb: no +centres_4k=FILE");
    model.load_params(params_path);
    q = 0;

    for (int which = 0; which < 2; which++) begin
      if (which == 1) fd = $fopen(centres_4k_path, "w");
      else fd = $fopen(centres_path, "w");
      if (fd == 0) $fatal(1, "centres_tb: can't write the centres of range %0d", which);
      rng = which;

      // a code whose gm reads as off has no centre, and is left out
      for (int value = 1; value < 64; value++) begin
        if (model.centre_hz(value, which) == 0.0) continue;
        code = value;
        meter.measure(fc_hz);
        if (!(fc_hz > 0.0)) $fatal(1, "centres_tb: no centre at code %0d in range %0d", value, which);
        $fdisplay(fd, "%0d %.9g", value, fc_hz);

        // rest for 15 decay times, because a tone's ringing left in bp reads as the next step's own:
        // at q3_4k near 6 the search started from 2.6 times the next centre and lost the bandpass
        #(15.0 * model.q3[which] / (3.14159265358979323846 * fc_hz) * 1.0e9);
      end
      $fclose(fd);
    end
    $finish;
  end

endmodule
