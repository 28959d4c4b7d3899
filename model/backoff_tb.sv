`timescale 1ns / 1ps

// the model at each available input power of a file, in one range
module backoff_tb;

  logic on0, on1;
  real source_amplitude, source_phase;
  real load_amplitude, load_phase, pout_dbm, gain_db, pae_pct, idd_ma;
  logic beyond_table;

  gwalior_duo_model model (.*);

  initial begin
    string drive_path, out_path, span;
    int drive, out, rows;
    real pin_dbm, phase_deg;
    if (!$value$plusargs("drive=%s", drive_path) || !$value$plusargs("out=%s", out_path)
        || !$value$plusargs("range=%s", span))
      $fatal(1, "backoff_tb needs +drive=, +out= and +range=");
    if (span != "high" && span != "low") $fatal(1, "range %0s is neither high nor low", span);
    on0 = 1;
    on1 = (span == "high");
    source_phase = 0;
    source_amplitude = 0;
    drive = $fopen(drive_path, "r");
    out = $fopen(out_path, "w");
    if (drive == 0 || out == 0) $fatal(1, "cannot open %0s or %0s", drive_path, out_path);
    #1;

    $fwrite(out, "pin_dbm pout_dbm gain_db pae_pct idd_ma phase_deg input_v drain_v beyond_table\n");
    rows = 0;
    while ($fscanf(drive, "%f", pin_dbm) == 1) begin
      // open-circuit peak of the 100 ohm differential source
      source_amplitude = $sqrt(800 * 1e-3 * 10 ** (pin_dbm / 10));
      #1;
      phase_deg = (load_phase - source_phase) * 180 / $acos(-1.0);
      $fwrite(out, "%.6f %.8g %.8g %.8g %.8g %.8g %.8g %.8g %0d\n", pin_dbm, pout_dbm, gain_db, pae_pct, idd_ma,
              phase_deg, model.a, model.d_eff, beyond_table);
      rows++;
    end
    $fclose(drive);
    $fclose(out);
    $display("rows = %0d", rows);
    $display("backoff done");
    $finish;
  end

endmodule
