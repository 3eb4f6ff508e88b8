`timescale 1ns/1ps

// +params=FILE +code=N [+rng=0|1 +q=0|1]: the meter's centre, then bp and lp against a tone at +tone_hz
// (the centre if absent)
module model_tb;

  localparam real STEP_NS = 10000.0;
  localparam real VCM = 0.8;
  localparam real AMPLITUDE = 0.01;
  localparam real PI = 3.14159265358979323846;

  logic [5:0] code;
  logic rng, q;
  real meter_vin, meter_bp, meter_lp, tone_vin, tone_bp, tone_lp;
  real fc_hz, tone_hz, phase, bp_a, bp_b, lp_a, lp_b, ss, cc, sc, det;
  real bp_s, bp_c, lp_s, lp_c, next;
  string params_path;
  integer value, range_read, mode_read, settle_steps, measure_steps;

  guavox_model meter_model (.code(code), .rng(rng), .q(q), .vin(meter_vin), .bp(meter_bp), .lp(meter_lp));
  centre_meter meter (.vin(meter_vin), .bp(meter_bp));
  guavox_model tone_model (.code(code), .rng(rng), .q(q), .vin(tone_vin), .bp(tone_bp), .lp(tone_lp));

  initial begin
    tone_vin = VCM;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model_tb: no +params=FILE");
    if (!$value$plusargs("code=%d", value)) $fatal(1, "model_tb: no +code=N");
    if (!$value$plusargs("rng=%d", range_read)) range_read = 0;
    if (!$value$plusargs("q=%d", mode_read)) mode_read = 0;
    meter_model.load_params(params_path);
    tone_model.load_params(params_path);
    code = value;
    rng = range_read;
    q = mode_read;

    meter.measure(fc_hz);
    $display("fc_hz = %.9g", fc_hz);
    if (!$value$plusargs("tone_hz=%g", tone_hz)) tone_hz = fc_hz;

    // tone set half a step ahead of each model sample, outputs read half a step after it
    next = ($floor($realtime / STEP_NS) + 0.5) * STEP_NS;
    if (next < $realtime) next = next + STEP_NS;
    #(next - $realtime);
    settle_steps = $rtoi($ceil(40.0 / (tone_hz * STEP_NS * 1.0e-9)));
    measure_steps = $rtoi($ceil(2.0 / (tone_hz * STEP_NS * 1.0e-9)));
    phase = 0.0;
    ss = 0.0; cc = 0.0; sc = 0.0; bp_s = 0.0; bp_c = 0.0; lp_s = 0.0; lp_c = 0.0;
    for (int i = 0; i < settle_steps + measure_steps; i++) begin
      tone_vin = VCM + AMPLITUDE * $sin(phase + 2.0 * PI * tone_hz * STEP_NS * 1.0e-9);
      #(STEP_NS);
      phase = phase + 2.0 * PI * tone_hz * STEP_NS * 1.0e-9;
      if (i >= settle_steps) begin
        ss += $sin(phase) * $sin(phase);
        cc += $cos(phase) * $cos(phase);
        sc += $sin(phase) * $cos(phase);
        bp_s += (tone_bp - VCM) * $sin(phase);
        bp_c += (tone_bp - VCM) * $cos(phase);
        lp_s += (tone_lp - VCM) * $sin(phase);
        lp_c += (tone_lp - VCM) * $cos(phase);
      end
    end
    det = ss * cc - sc * sc;
    bp_a = (bp_s * cc - bp_c * sc) / det;
    bp_b = (bp_c * ss - bp_s * sc) / det;
    lp_a = (lp_s * cc - lp_c * sc) / det;
    lp_b = (lp_c * ss - lp_s * sc) / det;
    $display("tone_hz = %.9g", tone_hz);
    $display("bp_gain = %.9g", $sqrt(bp_a * bp_a + bp_b * bp_b) / AMPLITUDE);
    $display("bp_phase_deg = %.9g", $atan2(bp_b, bp_a) * 180.0 / PI);
    $display("lp_gain = %.9g", $sqrt(lp_a * lp_a + lp_b * lp_b) / AMPLITUDE);
    $display("lp_phase_deg = %.9g", $atan2(lp_b, lp_a) * 180.0 / PI);
    $finish;
  end

endmodule
