`timescale 1ns/1ps

module guavox_model #(
  parameter real STEP_NS = 10000.0,
  parameter real VCM = 0.8
) (
  input logic [5:0] code,
  input logic rng,
  input logic q,
  input real vin,
  output real bp,
  output real lp
);

  // index 0 is the 1 kHz range, index 1 the 4 kHz range
  real c1 [0:1], c2 [0:1], c3 [0:1], q3 [0:1], gain [0:1];
  real gm [0:63];
  bit loaded = 0;

  // states as deviations from vcm
  real bp_dev = 0.0;
  real x_dev = 0.0;
  real lp_dev = 0.0;
  real vin_last = 0.0;
  bit held = 0;

  // one step's coefficients at the applied code, range and mode
  real g, g1, b_next, x_next, l_next, u, b_new;
  real bb, bx, bu0, bu1, xb, xx, xu0, xu1, ll, lu0, lu1;
  logic [7:0] setting;
  integer range = 0;
  integer coded = -1;

  initial begin
    bp = VCM;
    lp = VCM;
  end

  // parameter file
  // lines of `name value`, one `gm CODE VALUE` for each code, `#` comments; every name exactly once
  // a name ending in _4k belongs to the 4 kHz range, the bare name to the 1 kHz range
  function string base_name(input integer kind);
    case (kind)
      0: return "c1";
      1: return "c2";
      2: return "c3";
      3: return "q3";
      4: return "gain";
      default: return "";
    endcase
  endfunction

  // a string ?: crashes Icarus 13, hence the two returns
  function string full_name(input integer kind, input integer which);
    if (which == 1) return {base_name(kind), "_4k"};
    return base_name(kind);
  endfunction

  task load_params(input string path);
    integer fd, count, code_read, line_number, kind, which;
    string line, name, first, second, extra;
    real value;
    bit code_ok, value_ok;
    bit seen [0:4][0:1];
    bit seen_gm [0:63];

    for (int k = 0; k < 5; k++)
      for (int r = 0; r < 2; r++) seen[k][r] = 0;
    for (int i = 0; i < 64; i++) seen_gm[i] = 0;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "guavox_model: can't open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      name = "";
      first = "";
      second = "";
      extra = "";
      count = $sscanf(line, "%s %s %s %s", name, first, second, extra);
      if (count <= 0 || name.substr(0, 0) == "#") continue;

      if (name == "gm") begin
        whole_integer(first, code_ok, code_read);
        whole_number(second, value_ok, value);
        if (count != 3 || !code_ok || !value_ok)
          $fatal(1, "guavox_model: %s:%0d: not `gm CODE VALUE`: %s", path, line_number, line);
        if (code_read < 0 || code_read > 63 || seen_gm[code_read])
          $fatal(1, "guavox_model: %s:%0d: code %0d out of range or repeated", path, line_number, code_read);
        if (!(value >= 0.0) || value > 1.0e-3)
          $fatal(1, "guavox_model: %s:%0d: gm %g out of range", path, line_number, value);
        gm[code_read] = value;
        seen_gm[code_read] = 1;
        continue;
      end

      whole_number(first, value_ok, value);
      if (count != 2 || !value_ok)
        $fatal(1, "guavox_model: %s:%0d: not `name value`: %s", path, line_number, line);
      if (!(value > 0.0) || value > 1.0e3)
        $fatal(1, "guavox_model: %s:%0d: %s = %g out of range", path, line_number, name, value);
      kind = -1;
      for (int k = 0; k < 5; k++)
        for (int r = 0; r < 2; r++)
          if (name == full_name(k, r)) begin
            kind = k;
            which = r;
          end
      if (kind < 0) $fatal(1, "guavox_model: %s:%0d: unknown parameter %s", path, line_number, name);
      if (seen[kind][which]) $fatal(1, "guavox_model: %s:%0d: %s given twice", path, line_number, name);
      seen[kind][which] = 1;
      case (kind)
        0: c1[which] = value;
        1: c2[which] = value;
        2: c3[which] = value;
        3: q3[which] = value;
        4: gain[which] = value;
      endcase
    end
    $fclose(fd);

    for (int k = 0; k < 5; k++)
      for (int r = 0; r < 2; r++)
        if (!seen[k][r]) $fatal(1, "guavox_model: %s: no %s", path, full_name(k, r));
    for (int i = 0; i < 64; i++)
      if (!seen_gm[i]) $fatal(1, "guavox_model: %s: no gm for code %0d", path, i);
    coded = -1;
    loaded = 1;
  endtask

  task automatic whole_number(input string text, output bit ok, output real value);
    string rest;
    rest = "";
    ok = $sscanf(text, "%g%s", value, rest) == 1 && value == value;
  endtask

  task automatic whole_integer(input string text, output bit ok, output integer value);
    string rest;
    rest = "";
    ok = $sscanf(text, "%d%s", value, rest) == 1;
  endtask

  // centre of a code from the parameters alone, the frequency that the meter must find
  // which is the range, 0 for 1 kHz and 1 for 4 kHz; the wide mode leaves the centre where it is
  function real centre_hz(input integer value, input integer which = 0);
    if (!loaded) $fatal(1, "guavox_model: centre_hz before load_params");
    return gm[value] / (2.0 * 3.14159265358979323846 * $sqrt(c1[which] * c2[which]));
  endfunction

  // state equations, with the capacitances, q3 and gain of the range in use
  //   c1 dbp/dt = g1 (gain vin - bp) + g3 (x - vcm)
  //   c2 dx/dt  = g2 (vcm - bp)
  //   c3 dlp/dt = g (vin - lp)
  // g2 = g3 = g; g1 sets q3, since q3 = g sqrt(c1/c2) / g1, and the wide mode's second g1 doubles it
  function real d_bp(input real u, input real b, input real x);
    return (g1 * (gain[range] * u - b) + g * x) / c1[range];
  endfunction

  function real d_x(input real b);
    return -g * b / c2[range];
  endfunction

  function real d_lp(input real u, input real l);
    return g * (u - l) / c3[range];
  endfunction

  // one fourth-order runge-kutta step from (b, x, l), vin a straight line from u0 to u1
  task rk4(input real b, input real x, input real l, input real u0, input real u1);
    real h, um, kb1, kx1, kl1, kb2, kx2, kl2, kb3, kx3, kl3, kb4, kx4, kl4;
    h = STEP_NS * 1.0e-9;
    um = 0.5 * (u0 + u1);
    kb1 = d_bp(u0, b, x);
    kx1 = d_x(b);
    kl1 = d_lp(u0, l);
    kb2 = d_bp(um, b + 0.5 * h * kb1, x + 0.5 * h * kx1);
    kx2 = d_x(b + 0.5 * h * kb1);
    kl2 = d_lp(um, l + 0.5 * h * kl1);
    kb3 = d_bp(um, b + 0.5 * h * kb2, x + 0.5 * h * kx2);
    kx3 = d_x(b + 0.5 * h * kb2);
    kl3 = d_lp(um, l + 0.5 * h * kl2);
    kb4 = d_bp(u1, b + h * kb3, x + h * kx3);
    kx4 = d_x(b + h * kb3);
    kl4 = d_lp(u1, l + h * kl3);
    b_next = b + h * (kb1 + 2.0 * kb2 + 2.0 * kb3 + kb4) / 6.0;
    x_next = x + h * (kx1 + 2.0 * kx2 + 2.0 * kx3 + kx4) / 6.0;
    l_next = l + h * (kl1 + 2.0 * kl2 + 2.0 * kl3 + kl4) / 6.0;
  endtask

  // the step is linear in the states and the two vin samples, so its coefficients are taken once
  // for each setting, by stepping each state and each sample alone; this keeps Icarus fast

  task discretize;
    range = rng;
    g = gm[code];
    g1 = g * $sqrt(c1[range] / c2[range]) / q3[range];
    if (q) g1 = 2.0 * g1;
    rk4(1.0, 0.0, 0.0, 0.0, 0.0);
    bb = b_next;
    xb = x_next;
    rk4(0.0, 1.0, 0.0, 0.0, 0.0);
    bx = b_next;
    xx = x_next;
    rk4(0.0, 0.0, 1.0, 0.0, 0.0);
    ll = l_next;
    rk4(0.0, 0.0, 0.0, 1.0, 0.0);
    bu0 = b_next;
    xu0 = x_next;
    lu0 = l_next;
    rk4(0.0, 0.0, 0.0, 0.0, 1.0);
    bu1 = b_next;
    xu1 = x_next;
    lu1 = l_next;
    coded = {q, rng, code};
  endtask

  // fixed step: vin is sampled at every multiple of STEP_NS, and bp and lp follow in the same time step
  // an unknown code, range or mode holds the states, so that a register still in reset leaves the
  // filter at rest

  always begin
    #(STEP_NS);
    u = vin - VCM;
    if (!loaded) $fatal(1, "guavox_model: running without parameters; call load_params first");
    // each input is tested alone, because $isunknown of the concatenation read known bits as
    // unknown in Icarus 13
    if ($isunknown(code) || $isunknown(rng) || $isunknown(q)) begin
      if (!held) $display("guavox_model: code, rng or q is unknown at %t; states held", $realtime);
      held = 1;
    end else begin
      held = 0;
      setting = {q, rng, code};
      if (setting != coded) discretize();
      b_new = bb * bp_dev + bx * x_dev + bu0 * vin_last + bu1 * u;
      x_dev = xb * bp_dev + xx * x_dev + xu0 * vin_last + xu1 * u;
      lp_dev = ll * lp_dev + lu0 * vin_last + lu1 * u;
      bp_dev = b_new;
    end
    vin_last = u;
    bp = VCM + bp_dev;
    lp = VCM + lp_dev;
  end

endmodule
