// Self-checking testbench of the LNA model against its own parameter file
`timescale 1ps / 1ps

module lna_model_tb #(
  parameter integer MODEL_SEED = 1,
  parameter integer SOURCE_SEED = 2
);
  import lna_model_pkg::*;

  lna_model_bench #(
    .MODEL_SEED(MODEL_SEED),
    .SOURCE_SEED(SOURCE_SEED)
  ) bench ();

  string path;
  lna_params params;

  integer checks = 0;
  integer failures = 0;

  localparam integer STEPS = 100000;

  function automatic real gain_change_db(real x);
    return params.am_1 * x + params.am_2 * x * x + params.am_3 * x * x * x;
  endfunction

  function automatic real phase_change_deg(real x);
    return params.pm_1 * x + params.pm_2 * x * x + params.pm_3 * x * x * x;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Set 1 dB point: smallest root of dG(x) = -1 in (0, 1], or 0 if there is none.
  // We step to the first drive at or below -1 dB and bisect back from there.
  function automatic real compression_x();
    real low;
    real high;
    real middle;

    for (int step = 1; step <= STEPS; step++) begin
      high = 1.0 * step / STEPS;
      if (gain_change_db(high) <= -1.0) begin
        low = 1.0 * (step - 1) / STEPS;
        for (int iteration = 0; iteration < 60; iteration++) begin
          middle = 0.5 * (low + high);
          if (gain_change_db(middle) <= -1.0) high = middle;
          else low = middle;
        end
        return high;
      end
    end
    return 0.0;
  endfunction

  // Output power (in units of G p_max) and phase change at a drive x_drive > 1.
  // We walk along the cubic looking for a fall in x 10^(dG/10) rather than solving for the
  // peak, so the check does not share the model's search. Without a fall the gain goes on
  // from x = 1 on a straight line in dB.
  task automatic beyond_fit_response(input real x_drive, output real power,
                                     output real change_deg, output string rule);
    real x;
    real value;
    real highest;
    real slope;

    highest = 0.0;
    for (int step = 1; step <= STEPS; step++) begin
      x = 1.0 * step / STEPS;
      value = x * $pow(10.0, gain_change_db(x) / 10.0);
      if (value < highest) begin
        x = 1.0 * (step - 1) / STEPS;
        power = highest;
        change_deg = phase_change_deg(x);
        rule = $sformatf("held from x = %.4f", x);
        return;
      end
      highest = value;
    end

    slope = LN10 / 10.0 * (params.am_1 + 2.0 * params.am_2 + 3.0 * params.am_3);
    if (slope > 0.0) slope = 0.0;
    if (slope < -1.0) slope = -1.0;
    power = x_drive * $pow(10.0, (gain_change_db(1.0) + slope * 10.0 * $log10(x_drive)) / 10.0);
    change_deg = phase_change_deg(1.0);
    rule = $sformatf("line at %.4f dB/dB", slope);
  endtask

  task automatic report(input string name, input string figures, input bit ok);
    $display("%-32s %s  %s", name, figures, ok ? "pass" : "FAIL");
    checks++;
    if (!ok) failures++;
  endtask

  initial begin : checks_run
    real small_gain_db;
    real small_phase_deg;
    real measured_nf_db;
    bit small_beyond;
    real x_compression;
    real pin_compression_dbm;
    real compression_gain_db;
    real compression_phase_deg;
    real compression_db;
    real phase_shift_deg;
    real expected_shift_deg;
    real edge_gain_db;
    real pin_over_dbm;
    real over_gain_db;
    real over_phase_deg;
    bit over_beyond;
    real pout_over_dbm;
    real expected_power;
    real expected_change_deg;
    string rule;
    real expected_pout_dbm;

    // Read our own copy after the model has read its file, so a bad file is reported by the model.
    #1;
    if (!$value$plusargs("lna_params=%s", path))
      $fatal(1, "lna_model_tb: no parameter file, give +lna_params=FILE");
    read_params(path, "lna_model_tb", params);
    $display("lna_model_tb: corner %s from %s", params.corner, path);

    // small signal and noise floor
    bench.measure_small_signal(params.pin_max_dbm, small_gain_db, small_phase_deg, measured_nf_db,
                               small_beyond);
    report("small-tone gain", $sformatf("%8.4f dB, set %8.4f dB, limit 0.05 dB",
           small_gain_db, params.gain_db), magnitude(small_gain_db - params.gain_db) <= 0.05);
    report("small-tone phase", $sformatf("%8.3f deg, set %8.3f deg, limit 0.1 deg",
           small_phase_deg, params.phase_deg),
           magnitude(wrap_deg(small_phase_deg - params.phase_deg)) <= 0.1);
    report("beyond_fit at small tone", $sformatf("%0d, set 0", small_beyond), small_beyond == 0);
    report("noise figure", $sformatf("%8.4f dB, set %8.4f dB, limit 0.2 dB",
           measured_nf_db, params.nf_db), magnitude(measured_nf_db - params.nf_db) <= 0.2);

    // 1 dB compression point
    x_compression = compression_x();
    if (x_compression <= 0.0) begin
      report("compression at set P1dB", "no 1 dB point in (0, 1]", 0);
      report("AM-PM at set P1dB", "no 1 dB point in (0, 1]", 0);
    end else begin
      pin_compression_dbm = params.pin_max_dbm + 10.0 * $log10(x_compression);
      bench.measure_tone(pin_compression_dbm, bench.TONE_SAMPLES, compression_gain_db,
                         compression_phase_deg, over_beyond);
      compression_db = small_gain_db - compression_gain_db;
      report("compression at set P1dB", $sformatf("%8.4f dB at %.3f dBm, set 1 dB, limit 0.1 dB",
             compression_db, pin_compression_dbm), magnitude(compression_db - 1.0) <= 0.1);

      phase_shift_deg = wrap_deg(compression_phase_deg - small_phase_deg);
      expected_shift_deg = phase_change_deg(x_compression)
                           - phase_change_deg($pow(10.0, -bench.SMALL_TONE_BACKOFF_DB / 10.0));
      report("AM-PM at set P1dB", $sformatf("%8.4f deg, set %8.4f deg, limit 0.1 deg",
             phase_shift_deg, expected_shift_deg),
             magnitude(phase_shift_deg - expected_shift_deg) <= 0.1);
    end

    // edge of the fit
    bench.measure_tone(params.pin_max_dbm - 0.1, bench.TONE_SAMPLES, over_gain_db,
                       over_phase_deg, over_beyond);
    report("beyond_fit at pin_max - 0.1 dB", $sformatf("%0d, set 0", over_beyond), over_beyond == 0);
    bench.measure_tone(params.pin_max_dbm + 0.1, bench.TONE_SAMPLES, edge_gain_db,
                       over_phase_deg, over_beyond);
    report("beyond_fit at pin_max + 0.1 dB", $sformatf("%0d, set 1", over_beyond), over_beyond == 1);

    // above the fit
    pin_over_dbm = params.pin_max_dbm + 3.0;
    bench.measure_tone(pin_over_dbm, bench.TONE_SAMPLES, over_gain_db, over_phase_deg,
                       over_beyond);
    report("beyond_fit at pin_max + 3 dB", $sformatf("%0d, set 1", over_beyond), over_beyond == 1);

    beyond_fit_response($pow(10.0, 0.3), expected_power, expected_change_deg, rule);
    pout_over_dbm = pin_over_dbm + over_gain_db;
    expected_pout_dbm = params.pin_max_dbm + params.gain_db + 10.0 * $log10(expected_power);
    report("output at pin_max + 3 dB", $sformatf("%8.4f dBm, set %8.4f dBm (%s), limit 0.05 dB",
           pout_over_dbm, expected_pout_dbm, rule),
           magnitude(pout_over_dbm - expected_pout_dbm) <= 0.05);

    phase_shift_deg = wrap_deg(over_phase_deg - small_phase_deg);
    expected_shift_deg = expected_change_deg
                         - phase_change_deg($pow(10.0, -bench.SMALL_TONE_BACKOFF_DB / 10.0));
    report("AM-PM at pin_max + 3 dB", $sformatf("%8.4f deg, set %8.4f deg, limit 0.1 deg",
           phase_shift_deg, expected_shift_deg),
           magnitude(phase_shift_deg - expected_shift_deg) <= 0.1);

    report("gain rise beyond the fit", $sformatf("%8.4f dB from pin_max + 0.1 dB, at most 0.01 dB",
           over_gain_db - edge_gain_db), over_gain_db - edge_gain_db <= 0.01);
    report("output rise beyond the fit",
           $sformatf("%8.4f dB from pin_max + 0.1 dB, at least -0.01 dB",
           over_gain_db - edge_gain_db + 2.9), over_gain_db - edge_gain_db + 2.9 >= -0.01);

    // every sample
    report("finite outputs", $sformatf("%0d of %0d samples not finite, limit 0",
           bench.nonfinite_samples, bench.samples),
           bench.samples > 0 && bench.nonfinite_samples == 0);
    report("beyond_fit known", $sformatf("%0d of %0d samples unknown, limit 0",
           bench.unknown_flags, bench.samples), bench.samples > 0 && bench.unknown_flags == 0);

    if (failures == 0) begin
      $display("PASS");
      $finish(0);
    end
    $display("FAIL");
    $fatal(0, "lna_model_tb: %0d of %0d checks failed", failures, checks);
  end

endmodule
