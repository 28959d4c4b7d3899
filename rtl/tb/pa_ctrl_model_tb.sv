`timescale 1ns / 1ps

module pa_ctrl_model_tb;

  localparam realtime SETTLE = 1.0;
  localparam realtime HOLD = 20.0;
  localparam real DRIVE_DBM = -15.0;
  localparam int TOGGLES = 4;
  localparam int HOLDS = 5;
  localparam int SHOWN = 20;

  // the specification's small-signal gain, quiescent current over corners and range step
  localparam real GAIN_MIN_DB = 8.0;
  localparam real IDD_MIN_MA = 10.8;
  localparam real IDD_MAX_MA = 19.8;
  localparam real STEP_MIN_DB = 3.0;
  localparam real LOW_SHARE_MIN = 0.4;
  localparam real LOW_SHARE_MAX = 0.6;
  localparam real DISABLED_MAX_MA = 0.01;
  localparam real SAME = 1e-9;

  logic EN = 1'b0;
  logic RANGE = 1'b0;
  wire ON0, ON1, OFF0, OFF1;

  real source_amplitude = 0.0;
  real source_phase = 0.0;
  real load_amplitude, load_phase, pout_dbm, gain_db, pae_pct, idd_ma;
  logic beyond_table;

  pa_ctrl dut (
    .EN(EN),
    .RANGE(RANGE),
    .ON0(ON0),
    .ON1(ON1),
    .OFF0(OFF0),
    .OFF1(OFF1)
  );

  gwalior_duo_model model (
    .on0(ON0),
    .on1(ON1),
    .source_amplitude(source_amplitude),
    .source_phase(source_phase),
    .load_amplitude(load_amplitude),
    .load_phase(load_phase),
    .pout_dbm(pout_dbm),
    .gain_db(gain_db),
    .pae_pct(pae_pct),
    .idd_ma(idd_ma),
    .beyond_table(beyond_table)
  );

  int checks = 0;
  int failures = 0;

  // figures at each state's first visit, indexed {EN, RANGE}
  bit  seen [4];
  real first_gain [4], first_idd [4], first_load [4], first_phase [4];

  task automatic check(bit pass, string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= SHOWN)
        $display("failed at %0.1f ns, EN=%b RANGE=%b: %s", $realtime, EN, RANGE, what);
    end
  endtask

  function automatic bit same(real value, real reference);
    return (value - reference) ** 2 <= (SAME * (1.0 + (reference < 0 ? -reference : reference))) ** 2;
  endfunction

  task automatic check_state();
    logic [1:0] state = {EN, RANGE};
    logic on0 = EN;
    logic on1 = EN & RANGE;

    // truth table
    check({ON0, ON1, OFF0, OFF1} === {on0, on1, ~on0, ~on1},
          $sformatf("enables ON0 ON1 OFF0 OFF1 = %b%b%b%b, expected %b%b%b%b", ON0, ON1, OFF0, OFF1,
                    on0, on1, ~on0, ~on1));

    // model figures
    if (!EN) begin
      check(load_amplitude == 0.0, $sformatf("%g V at the load with EN low", load_amplitude));
      check(idd_ma < DISABLED_MAX_MA, $sformatf("%g mA supply current with EN low", idd_ma));
    end else begin
      check(beyond_table === 1'b0, "drive beyond the model's table");
      if (RANGE) begin
        check(gain_db >= GAIN_MIN_DB, $sformatf("high range gain %.3f dB", gain_db));
        check(idd_ma >= IDD_MIN_MA && idd_ma <= IDD_MAX_MA, $sformatf("high range current %.3f mA", idd_ma));
      end else if (!seen[2'b11]) begin
        check(1'b0, "low range reached before the high range");
      end else begin
        check(gain_db <= first_gain[2'b11] - STEP_MIN_DB,
              $sformatf("low range gain %.3f dB against %.3f dB high", gain_db, first_gain[2'b11]));
        check(idd_ma >= LOW_SHARE_MIN * first_idd[2'b11] && idd_ma <= LOW_SHARE_MAX * first_idd[2'b11],
              $sformatf("low range current %.3f mA against %.3f mA high", idd_ma, first_idd[2'b11]));
      end
    end

    // a state that returns gives the same figures
    if (seen[state]) begin
      check(same(gain_db, first_gain[state]) && same(idd_ma, first_idd[state])
            && same(load_amplitude, first_load[state]) && same(load_phase, first_phase[state]),
            $sformatf("%.6f dB, %.6f mA on return against %.6f dB, %.6f mA", gain_db, idd_ma,
                      first_gain[state], first_idd[state]));
    end else begin
      seen[state] = 1'b1;
      first_gain[state] = gain_db;
      first_idd[state] = idd_ma;
      first_load[state] = load_amplitude;
      first_phase[state] = load_phase;
    end
  endtask

  // checked once settled and again at the end of the hold
  task automatic apply(logic en, logic range_level);
    EN = en;
    RANGE = range_level;
    #(SETTLE) check_state();
    #(HOLD - SETTLE) check_state();
  endtask

  // one input at a time, EN first
  task automatic go(logic [1:0] state);
    if (EN !== state[1]) apply(state[1], RANGE);
    if (RANGE !== state[0]) apply(EN, state[0]);
  endtask

  initial begin
    logic [1:0] from, to;

    wait (model.loaded);
    source_amplitude = $sqrt(8.0 * model.r_source * 1e-3 * 10.0 ** (DRIVE_DBM / 10.0));
    #(SETTLE) check_state();

    // the high range first, as the low range is judged against it
    go(2'b01);
    go(2'b11);

    // every change between states, in each order and at once
    for (int i = 0; i < 4; i++) begin
      for (int j = 0; j < 4; j++) begin
        if (i == j)
          continue;
        from = i[1:0];
        to = j[1:0];
        if (from[1] != to[1] && from[0] != to[0]) begin
          go(from);
          apply(to[1], from[0]);
          apply(to[1], to[0]);
          go(from);
          apply(from[1], to[0]);
          apply(to[1], to[0]);
          go(from);
          apply(to[1], to[0]);
        end else begin
          go(from);
          apply(to[1], to[0]);
        end
      end
    end

    // repeated toggles of each input, the other held at each level
    for (int level = 0; level < 2; level++) begin
      go({1'b0, level[0]});
      repeat (2 * TOGGLES) apply(~EN, RANGE);
      go({level[0], 1'b0});
      repeat (2 * TOGGLES) apply(EN, ~RANGE);
    end

    // toggles faster than the checks, ending where they began
    go(2'b11);
    repeat (2 * TOGGLES) #(SETTLE / 10) RANGE = ~RANGE;
    #(SETTLE) check_state();
    repeat (2 * TOGGLES) #(SETTLE / 10) EN = ~EN;
    #(SETTLE) check_state();

    // long holds in every state
    for (int i = 0; i < 4; i++) begin
      go(i[1:0]);
      repeat (HOLDS) #(HOLD) check_state();
    end

    $display("model, high range: %.3f dB, %.3f mA at %.1f dBm available", first_gain[2'b11], first_idd[2'b11], DRIVE_DBM);
    $display("model, low range: %.3f dB, %.3f mA", first_gain[2'b10], first_idd[2'b10]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("model bench finished");
    $finish;
  end

endmodule
