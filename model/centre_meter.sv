`timescale 1ns/1ps

// STEP_NS must be the model's own step: vin changes half a step before each model sample,
// so that the model samples the tone exactly on its phase, and bp is read half a step after it
module centre_meter #(
  parameter real STEP_NS = 10000.0,
  parameter real VCM = 0.8,
  parameter real AMPLITUDE = 0.01,
  parameter integer SETTLE_CYCLES = 10,
  parameter integer MEASURE_CYCLES = 1,
  parameter real TOLERANCE = 1.0e-5
) (
  output real vin,
  input real bp
);

  localparam real PI = 3.14159265358979323846;
  localparam integer MAX_ITERATIONS = 12;
  localparam real LOWEST_HZ = 5.0;

  // the tone is a rotating phasor, which spares Icarus a sine and a cosine at every step
  real tone_sin = 0.0;
  real tone_cos = 1.0;
  real turn_sin = 0.0;
  real turn_cos = 1.0;
  real next_sin, sample;

  initial vin = VCM;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task to_half_step;
    real next;
    next = ($floor($realtime / STEP_NS) + 0.5) * STEP_NS;
    if (next <= $realtime) next = next + STEP_NS;
    #(next - $realtime);
  endtask

  // one model step: read what the model computed at its last sample, then set vin for the next
  task advance;
    #(STEP_NS);
    sample = bp - VCM;
    next_sin = tone_sin * turn_cos + tone_cos * turn_sin;
    tone_cos = tone_cos * turn_cos - tone_sin * turn_sin;
    tone_sin = next_sin;
    vin = VCM + AMPLITUDE * tone_sin;
  endtask

  // phase of bp against the tone at frequency_hz, by least squares on its sine and cosine
  // the sample read in a step belongs to the phasor as it was before that step's turn
  task tone_phase(input real frequency_hz, output real angle);
    integer settle_steps, measure_steps;
    real norm, s0, c0, ss, cc, sc, ys, yc, det, a, b;
    norm = $sqrt(tone_sin * tone_sin + tone_cos * tone_cos);
    tone_sin = tone_sin / norm;
    tone_cos = tone_cos / norm;
    turn_sin = $sin(2.0 * PI * frequency_hz * STEP_NS * 1.0e-9);
    turn_cos = $cos(2.0 * PI * frequency_hz * STEP_NS * 1.0e-9);
    settle_steps = $rtoi($ceil(SETTLE_CYCLES / (frequency_hz * STEP_NS * 1.0e-9)));
    measure_steps = $rtoi($ceil(MEASURE_CYCLES / (frequency_hz * STEP_NS * 1.0e-9)));

    for (int i = 0; i < settle_steps; i++) advance();

    ss = 0.0;
    cc = 0.0;
    sc = 0.0;
    ys = 0.0;
    yc = 0.0;
    for (int i = 0; i < measure_steps; i++) begin
      s0 = tone_sin;
      c0 = tone_cos;
      advance();
      ss = ss + s0 * s0;
      cc = cc + c0 * c0;
      sc = sc + s0 * c0;
      ys = ys + sample * s0;
      yc = yc + sample * c0;
    end
    det = ss * cc - sc * sc;
    a = (ys * cc - yc * sc) / det;
    b = (yc * ss - ys * sc) / det;
    if (a * a + b * b < (1.0e-9 * AMPLITUDE) * (1.0e-9 * AMPLITUDE))
      $fatal(1, "centre_meter: no response at %g Hz", frequency_hz);
    angle = $atan2(b, a);
  endtask

  // centre frequency: a start from the ringing after a step, then a secant search for zero phase
  // for a second-order bandpass f tan(phase) is a straight line in f^2, so the secant runs on those axes
  task measure(output real fc_hz);
    integer steps, limit;
    real peak, f0, f1, f2, p0, p1, p2, x0, x1, y0, y1;
    bit found;

    to_half_step();
    tone_sin = 0.0;
    tone_cos = 1.0;

    // the first return of bp to vcm after its rise is half a period of the ringing
    vin = VCM + AMPLITUDE;
    limit = $rtoi($ceil(0.5 / (LOWEST_HZ * STEP_NS * 1.0e-9)));
    peak = 0.0;
    found = 0;
    steps = 0;
    while (!found && steps < limit) begin
      #(STEP_NS);
      steps++;
      sample = bp - VCM;
      if (sample > peak) peak = sample;
      if (peak > 1.0e-3 * AMPLITUDE && sample <= 0.0) found = 1;
    end
    vin = VCM;
    if (!found) begin
      if (peak <= 1.0e-9 * AMPLITUDE) begin
        $display("centre_meter: no response to a step, so no centre (0 Hz)");
        fc_hz = 0.0;
        return;
      end
      $fatal(1, "centre_meter: bp does not ring back within %g s of a step", 0.5 / LOWEST_HZ);
    end

    f0 = 0.5 / (steps * STEP_NS * 1.0e-9);
    f1 = 1.02 * f0;
    tone_phase(f0, p0);
    tone_phase(f1, p1);
    for (int i = 0; i < MAX_ITERATIONS; i++) begin
      if (magnitude(p0) >= 0.5 * PI || magnitude(p1) >= 0.5 * PI)
        $fatal(1, "centre_meter: phase beyond 90 deg near %g Hz, not a bandpass in phase with vin", f1);
      x0 = f0 * f0;
      x1 = f1 * f1;
      y0 = f0 * $tan(p0);
      y1 = f1 * $tan(p1);
      if (y1 == y0) $fatal(1, "centre_meter: flat phase near %g Hz", f1);
      f2 = x1 - y1 * (x1 - x0) / (y1 - y0);
      if (!(f2 > 0.0)) $fatal(1, "centre_meter: search left the positive frequencies near %g Hz", f1);
      f2 = $sqrt(f2);
      if (magnitude(f2 / f1 - 1.0) < TOLERANCE && magnitude(p1) < 0.01) begin
        fc_hz = f2;
        vin = VCM;
        return;
      end
      tone_phase(f2, p2);
      f0 = f1;
      p0 = p1;
      f1 = f2;
      p1 = p2;
    end
    $fatal(1, "centre_meter: no zero-phase crossing found near %g Hz", f1);
  endtask

endmodule
