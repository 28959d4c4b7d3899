`timescale 1ns / 1ps

// a complex envelope through the model's am-am and am-pm, sample by sample
module ofdm_tb;

  logic on0, on1;
  real source_amplitude, source_phase;
  real load_amplitude, load_phase, pout_dbm, gain_db, pae_pct, idd_ma;
  logic beyond_table;

  gwalior_duo_model model (.*);

  real amplitude [$], phase [$];
  real transfer_re [], transfer_im [];
  bit beyond [];

  initial begin
    string samples_path, out_path, curve_path, span;
    int samples, out, curve, points, index, clipped;
    bit flag;
    real value, angle, peak, position, fraction, re, im;
    if (!$value$plusargs("samples=%s", samples_path) || !$value$plusargs("out=%s", out_path)
        || !$value$plusargs("curve=%s", curve_path) || !$value$plusargs("range=%s", span)
        || !$value$plusargs("points=%d", points))
      $fatal(1, "ofdm_tb needs +samples=, +out=, +curve=, +range= and +points=");
    if (span != "high" && span != "low") $fatal(1, "range %0s is neither high nor low", span);
    if (points < 2) $fatal(1, "the curve needs two or more points");
    on0 = 1;
    on1 = (span == "high");
    source_phase = 0;
    source_amplitude = 0;

    samples = $fopen(samples_path, "r");
    if (samples == 0) $fatal(1, "cannot open %0s", samples_path);
    while ($fscanf(samples, "%f %f", value, angle) == 2) begin
      if (value < 0) $fatal(1, "negative amplitude at sample %0d", amplitude.size());
      amplitude.push_back(value);
      phase.push_back(angle);
    end
    $fclose(samples);
    if (amplitude.size() == 0) $fatal(1, "no samples in %0s", samples_path);
    peak = 0;
    foreach (amplitude[i]) if (amplitude[i] > peak) peak = amplitude[i];
    if (peak <= 0) $fatal(1, "every sample is zero");

    // the model on an even grid of source amplitudes up to the peak
    transfer_re = new[points + 1];
    transfer_im = new[points + 1];
    beyond = new[points + 1];
    curve = $fopen(curve_path, "w");
    if (curve == 0) $fatal(1, "cannot open %0s", curve_path);
    $fwrite(curve, "source_v gain_db pout_dbm phase_deg beyond_table\n");
    for (int k = 1; k <= points; k++) begin
      source_amplitude = peak * k / points;
      #1;
      transfer_re[k] = load_amplitude / source_amplitude * $cos(load_phase);
      transfer_im[k] = load_amplitude / source_amplitude * $sin(load_phase);
      beyond[k] = beyond_table;
      $fwrite(curve, "%.8g %.8g %.8g %.8g %0d\n", source_amplitude, gain_db, pout_dbm, load_phase * 180 / $acos(-1.0),
              beyond_table);
    end
    $fclose(curve);
    transfer_re[0] = transfer_re[1];
    transfer_im[0] = transfer_im[1];
    beyond[0] = beyond[1];

    // linear in the complex transfer, so the phase never wraps
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot open %0s", out_path);
    $fwrite(out, "sample load_re load_im beyond_table\n");
    clipped = 0;
    foreach (amplitude[i]) begin
      position = amplitude[i] / peak * points;
      index = $rtoi(position);
      if (index >= points) index = points - 1;
      fraction = position - index;
      re = (1 - fraction) * transfer_re[index] + fraction * transfer_re[index + 1];
      im = (1 - fraction) * transfer_im[index] + fraction * transfer_im[index + 1];
      flag = beyond[index] || (fraction > 0 && beyond[index + 1]);
      clipped += flag;
      $fwrite(out, "%0d %.10g %.10g %0d\n", i, amplitude[i] * (re * $cos(phase[i]) - im * $sin(phase[i])),
              amplitude[i] * (re * $sin(phase[i]) + im * $cos(phase[i])), flag);
    end
    $fclose(out);
    $display("samples = %0d", amplitude.size());
    $display("beyond_table = %0d", clipped);
    $display("ofdm done");
    $finish;
  end

endmodule
