`timescale 1ns / 1ps

// envelope model of the stage at 2.44 GHz, with tables made by the model bench at one corner;
// amplitudes are differential peak volts, phases in radians against the source
module gwalior_duo_model #(
  parameter int MAX_LEVELS = 32
) (
  input  logic on0,
  input  logic on1,
  input  real  source_amplitude,
  input  real  source_phase,
  output real  load_amplitude,
  output real  load_phase,
  output real  pout_dbm,
  output real  gain_db,
  output real  pae_pct,
  output real  idd_ma,
  output logic beyond_table
);

  // segment tables, [input level][drain level]
  int  input_levels, drain_levels;
  real input_grid [MAX_LEVELS];
  real drain_grid [MAX_LEVELS];
  real out_a_re [MAX_LEVELS][MAX_LEVELS], out_a_im [MAX_LEVELS][MAX_LEVELS];
  real out_b_re [MAX_LEVELS][MAX_LEVELS], out_b_im [MAX_LEVELS][MAX_LEVELS];
  real feed_re [MAX_LEVELS][MAX_LEVELS], feed_im [MAX_LEVELS][MAX_LEVELS];
  real drain_dc [MAX_LEVELS][MAX_LEVELS];

  // supplies and networks; index 0 is one segment on, 1 is both
  real vdd, vdd_bias, r_dc, r_source, r_load, bias_vdd, bias_vddb;
  real k_re [2], k_im [2], zload_re [2], zload_im [2], hout_re [2], hout_im [2];
  real hin_re, hin_im;

  bit loaded = 0;

  function automatic real read_real(int file);
    real value;
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "model table ends early");
    return value;
  endfunction

  initial begin
    string path;
    int file;
    if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table= for the model");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open model table %0s", path);
    if ($fscanf(file, "%d %d", input_levels, drain_levels) != 2) $fatal(1, "model table has no sizes");
    if (input_levels < 2 || drain_levels < 2 || input_levels > MAX_LEVELS || drain_levels > MAX_LEVELS)
      $fatal(1, "model table sizes %0d by %0d", input_levels, drain_levels);
    for (int i = 0; i < input_levels; i++) input_grid[i] = read_real(file);
    for (int k = 0; k < drain_levels; k++) drain_grid[k] = read_real(file);
    for (int i = 0; i < input_levels; i++) for (int k = 0; k < drain_levels; k++) out_a_re[i][k] = read_real(file);
    for (int i = 0; i < input_levels; i++) for (int k = 0; k < drain_levels; k++) out_a_im[i][k] = read_real(file);
    for (int i = 0; i < input_levels; i++) for (int k = 0; k < drain_levels; k++) out_b_re[i][k] = read_real(file);
    for (int i = 0; i < input_levels; i++) for (int k = 0; k < drain_levels; k++) out_b_im[i][k] = read_real(file);
    for (int i = 0; i < input_levels; i++) for (int k = 0; k < drain_levels; k++) feed_re[i][k] = read_real(file);
    for (int i = 0; i < input_levels; i++) for (int k = 0; k < drain_levels; k++) feed_im[i][k] = read_real(file);
    for (int i = 0; i < input_levels; i++) for (int k = 0; k < drain_levels; k++) drain_dc[i][k] = read_real(file);
    vdd = read_real(file);
    vdd_bias = read_real(file);
    r_dc = read_real(file);
    r_source = read_real(file);
    r_load = read_real(file);
    bias_vdd = read_real(file);
    bias_vddb = read_real(file);
    for (int r = 0; r < 2; r++) begin
      k_re[r] = read_real(file);
      k_im[r] = read_real(file);
      zload_re[r] = read_real(file);
      zload_im[r] = read_real(file);
      hout_re[r] = read_real(file);
      hout_im[r] = read_real(file);
    end
    hin_re = read_real(file);
    hin_im = read_real(file);
    $fclose(file);
    loaded = 1;
  end

  // bilinear lookup; which: 0..6 as the tables above
  bit clipped;

  function automatic real entry(int which, int i, int k);
    case (which)
      0: return out_a_re[i][k];
      1: return out_a_im[i][k];
      2: return out_b_re[i][k];
      3: return out_b_im[i][k];
      4: return feed_re[i][k];
      5: return feed_im[i][k];
      default: return drain_dc[i][k];
    endcase
  endfunction

  function automatic real grid(int axis, int index);
    return axis ? drain_grid[index] : input_grid[index];
  endfunction

  // lower index of the grid interval that holds value, clamped to the table
  function automatic int interval(real value, int axis);
    int count = axis ? drain_levels : input_levels;
    int low = 0;
    while (low < count - 2 && grid(axis, low + 1) < value) low++;
    return low;
  endfunction

  function automatic real fraction(real value, int axis, int low, bit squared);
    real x0 = grid(axis, low);
    real x1 = grid(axis, low + 1);
    real f = squared ? (value ** 2 - x0 ** 2) / (x1 ** 2 - x0 ** 2) : (value - x0) / (x1 - x0);
    return f < 0 ? 0 : (f > 1 ? 1 : f);
  endfunction

  // the dc current rises with the square of a small drive, so it is interpolated in a squared
  function automatic real lookup(int which, real a, real d);
    int i = interval(a, 0);
    int k = interval(d, 1);
    real fa = fraction(a, 0, i, which == 6);
    real fd = fraction(d, 1, k, 0);
    return (1 - fa) * (1 - fd) * entry(which, i, k) + fa * (1 - fd) * entry(which, i + 1, k)
         + (1 - fa) * fd * entry(which, i, k + 1) + fa * fd * entry(which, i + 1, k + 1);
  endfunction

  // operating point of n enabled segments
  real a, d, d_eff, idc;

  // input: |a K + n U(a, d)| = |H_in| s, which rises with a
  function automatic real input_error(real a_try, int n, int r, real target);
    real re = a_try * k_re[r] + n * lookup(4, a_try, d);
    real im = a_try * k_im[r] + n * lookup(5, a_try, d);
    return $sqrt(re * re + im * im) - target;
  endfunction

  // drain: d = |Z_L| n |T_A + T_B|, falling with d; the dc drop on the drains brings the knee closer,
  // so the output tables are read at the swing plus twice that drop
  function automatic real drain_error(real d_try, int n, int r);
    real swing = d_try + 2 * r_dc * idc;
    real re = lookup(0, a, swing) + lookup(2, a, swing);
    real im = lookup(1, a, swing) + lookup(3, a, swing);
    return $sqrt(zload_re[r] ** 2 + zload_im[r] ** 2) * n * $sqrt(re * re + im * im) - d_try;
  endfunction

  function automatic real angle(real re, real im);
    return $atan2(im, re);
  endfunction

  always @(on0, on1, source_amplitude, source_phase, loaded) begin
    int n, r;
    real low, high, middle, previous, target, s_re, s_im, i_re, i_im, p_load, p_source, p_dc, psi;
    if ($isunknown({on0, on1})) $error("segment enables unknown: %b%b", on0, on1);
    n = on0 + on1;
    r = (n == 2) ? 1 : 0;
    clipped = 0;
    a = 0;
    d = 0;
    d_eff = 0;
    idc = 0;
    if (loaded && n > 0) begin
      target = source_amplitude * $sqrt(hin_re ** 2 + hin_im ** 2);
      idc = n * lookup(6, 0, 0);
      for (int iteration = 0; iteration < 60; iteration++) begin
        previous = d;
        low = 0;
        high = input_grid[input_levels - 1];
        if (input_error(high, n, r, target) < 0) clipped = 1;
        repeat (50) begin
          middle = (low + high) / 2;
          if (input_error(middle, n, r, target) < 0) low = middle; else high = middle;
        end
        a = (low + high) / 2;
        low = 0;
        high = drain_grid[drain_levels - 1];
        repeat (50) begin
          middle = (low + high) / 2;
          if (drain_error(middle, n, r) > 0) low = middle; else high = middle;
        end
        d = (low + high) / 2;
        d_eff = d + 2 * r_dc * idc;
        idc = n * lookup(6, a, d_eff);
        if (iteration > 2 && (d - previous) ** 2 < 1e-16) break;
      end
      if (d_eff > drain_grid[drain_levels - 1]) clipped = 1;

      // phases: input against the source, drain against the input, load against the drain
      s_re = a * k_re[r] + n * lookup(4, a, d);
      s_im = a * k_im[r] + n * lookup(5, a, d);
      psi = source_phase + angle(hin_re, hin_im) - angle(s_re, s_im);
      i_re = lookup(0, a, d_eff) + lookup(2, a, d_eff);
      i_im = lookup(1, a, d_eff) + lookup(3, a, d_eff);
      load_phase = psi + $acos(-1.0) + angle(zload_re[r], zload_im[r]) + angle(i_re, i_im) + angle(hout_re[r], hout_im[r]);
      load_amplitude = $sqrt(hout_re[r] ** 2 + hout_im[r] ** 2) * d;

      p_load = load_amplitude ** 2 / (2 * r_load);
      p_source = source_amplitude ** 2 / (8 * r_source);
      p_dc = vdd * (idc + n * bias_vdd) + vdd_bias * n * bias_vddb;
      pout_dbm = 10 * $log10(p_load / 1e-3 + 1e-30);
      gain_db = pout_dbm - 10 * $log10(p_source / 1e-3 + 1e-30);
      pae_pct = 100 * (p_load - p_source) / p_dc;
      idd_ma = 1e3 * (idc + n * (bias_vdd + bias_vddb));
    end else begin
      load_amplitude = 0;
      load_phase = 0;
      pout_dbm = -300;
      gain_db = -300;
      pae_pct = 0;
      idd_ma = 0;
    end
    beyond_table = clipped;
  end

endmodule
