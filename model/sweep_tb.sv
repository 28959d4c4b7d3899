`timescale 1ns / 1ps

// the model at each source amplitude of a file, one row each
module sweep_tb;

  logic on0, on1;
  real source_amplitude, source_phase;
  real load_amplitude, load_phase, pout_dbm, gain_db, pae_pct, idd_ma;
  logic beyond_table;

  gwalior_duo_model model (.*);

  initial begin
    string drive_path, out_path, span;
    int drive, out;
    real amplitude;
    if (!$value$plusargs("drive=%s", drive_path) || !$value$plusargs("out=%s", out_path)
        || !$value$plusargs("range=%s", span))
      $fatal(1, "sweep needs +drive=, +out= and +range=");
    if (span != "high" && span != "low") $fatal(1, "range %0s is neither high nor low", span);
    on0 = 1;
    on1 = (span == "high");
    source_phase = 0;
    source_amplitude = 0;
    drive = $fopen(drive_path, "r");
    out = $fopen(out_path, "w");
    if (drive == 0 || out == 0) $fatal(1, "cannot open %0s or %0s", drive_path, out_path);
    #1;
    $fwrite(out, "source_v pout_dbm gain_db pae_pct idd_ma load_phase input_v drain_v beyond_table\n");
    while ($fscanf(drive, "%f", amplitude) == 1) begin
      source_amplitude = amplitude;
      #1;
      $fwrite(out, "%.8g %.8g %.8g %.8g %.8g %.8g %.8g %.8g %0d\n", source_amplitude, pout_dbm, gain_db, pae_pct,
              idd_ma, load_phase, model.a, model.d, beyond_table);
    end
    $fclose(drive);
    $fclose(out);
    $display("sweep done");
    $finish;
  end

endmodule
