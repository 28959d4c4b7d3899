`timescale 1ns / 1ps

// EN and RANGE through pa_ctrl into the model, at each available input power of a file
module switching_tb;

  logic EN, RANGE;
  logic ON0, ON1, OFF0, OFF1;
  real source_amplitude, source_phase;
  real load_amplitude, load_phase, pout_dbm, gain_db, pae_pct, idd_ma;
  logic beyond_table;
  int out, step, failures;
  real pin_dbm;

  pa_ctrl control (.*);

  gwalior_duo_model model (
    .on0(ON0),
    .on1(ON1),
    .source_amplitude,
    .source_phase,
    .load_amplitude,
    .load_phase,
    .pout_dbm,
    .gain_db,
    .pae_pct,
    .idd_ma,
    .beyond_table
  );

  task automatic apply(logic enable, logic span);
    EN = enable;
    RANGE = span;
    #1;
    // icarus 13 gives $isunknown of a concatenation as 1 inside an expression, so the reduction is used
    if ((^{ON0, ON1, OFF0, OFF1}) === 1'bx || ON0 !== EN || ON1 !== (EN & RANGE) || OFF0 !== ~ON0 || OFF1 !== ~ON1) begin
      $display("step %0d: EN %b RANGE %b gives ON0 %b ON1 %b OFF0 %b OFF1 %b", step, EN, RANGE, ON0, ON1, OFF0, OFF1);
      failures++;
    end
    if (!EN && (idd_ma != 0 || load_amplitude != 0)) begin
      $display("step %0d: disabled model draws %g mA", step, idd_ma);
      failures++;
    end
    $fwrite(out, "%0d %.6f %b %b %b %b %.8g %.8g %.8g %.8g %.8g %0d\n", step, pin_dbm, EN, RANGE, ON0, ON1, pout_dbm,
            gain_db, pae_pct, idd_ma, (load_phase - source_phase) * 180 / $acos(-1.0), beyond_table);
    step++;
  endtask

  initial begin
    string drive_path, out_path;
    int drive;
    if (!$value$plusargs("drive=%s", drive_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "switching_tb needs +drive= and +out=");
    drive = $fopen(drive_path, "r");
    out = $fopen(out_path, "w");
    if (drive == 0 || out == 0) $fatal(1, "cannot open %0s or %0s", drive_path, out_path);
    EN = 0;
    RANGE = 1;
    source_phase = 0;
    source_amplitude = 0;
    step = 0;
    failures = 0;
    #1;

    $fwrite(out, "step pin_dbm en range on0 on1 pout_dbm gain_db pae_pct idd_ma phase_deg beyond_table\n");
    while ($fscanf(drive, "%f", pin_dbm) == 1) begin
      source_amplitude = $sqrt(800 * 1e-3 * 10 ** (pin_dbm / 10));

      // on in high, to low, back to high, off
      apply(0, 1);
      apply(1, 1);
      apply(1, 0);
      apply(1, 1);
      apply(0, 1);

      // on and off in low
      apply(0, 0);
      apply(1, 0);
      apply(0, 0);
    end
    $fclose(drive);
    $fclose(out);
    $display("steps = %0d", step);
    $display("failures = %0d", failures);
    $display("switching done");
    $finish;
  end

endmodule
