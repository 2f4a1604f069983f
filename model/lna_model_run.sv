// Model bench harness: small-signal figures of one corner on stdout, and its drive sweep file
`timescale 1ps / 1ps

module lna_model_run;
  import lna_model_pkg::*;

  // Levels in tenths of a dB about pin_max
  localparam integer SWEEP_FIRST = -250;
  localparam integer SWEEP_LAST = 50;
  localparam integer SWEEP_SAMPLES = 512;

  lna_model_bench bench ();

  string path;
  string sweep_path;
  lna_params params;

  task automatic require_finite_outputs(input string stage);
    if (bench.nonfinite_samples != 0)
      $fatal(1, "lna_model_run: %0d output samples not finite during %s", bench.nonfinite_samples,
             stage);
    if (bench.unknown_flags != 0)
      $fatal(1, "lna_model_run: beyond_fit unknown on %0d samples during %s", bench.unknown_flags,
             stage);
  endtask

  initial begin : run
    real small_gain_db;
    real small_phase_deg;
    real measured_nf_db;
    bit beyond;
    real pin_dbm;
    real level_gain_db;
    real level_phase_deg;
    integer sweep;

    if (!$value$plusargs("sweep=%s", sweep_path))
      $fatal(1, "lna_model_run: no sweep file, give +sweep=FILE");

    // Read our own copy after the model has read its file, so a bad file is reported by the model.
    #1;
    if (!$value$plusargs("lna_params=%s", path))
      $fatal(1, "lna_model_run: no parameter file, give +lna_params=FILE");
    read_params(path, "lna_model_run", params);

    // small signal
    bench.measure_small_signal(params.pin_max_dbm, small_gain_db, small_phase_deg, measured_nf_db,
                               beyond);
    require_finite_outputs("the small-signal measurement");
    $display("s21_db = %.3f", small_gain_db);
    $display("s21_phase_deg = %.3f", small_phase_deg);
    $display("nf_db = %.3f", measured_nf_db);

    // drive sweep
    sweep = $fopen(sweep_path, "w");
    if (sweep == 0) $fatal(1, "lna_model_run: cannot write %s", sweep_path);
    $fdisplay(sweep, "# lna_model drive sweep of corner %s, %0d samples a level", params.corner,
              SWEEP_SAMPLES);
    $fdisplay(sweep, "# pin_dbm pout_dbm gain_db phase_deg beyond_fit");

    for (int level = SWEEP_FIRST; level <= SWEEP_LAST; level++) begin
      pin_dbm = params.pin_max_dbm + level / 10.0;
      bench.measure_tone(pin_dbm, SWEEP_SAMPLES, level_gain_db, level_phase_deg, beyond);
      require_finite_outputs($sformatf("the sweep at %.2f dBm", pin_dbm));

      // Unwrap against the small-signal phase so the AM-PM curve has no 360 degree jumps.
      level_phase_deg = small_phase_deg + wrap_deg(level_phase_deg - small_phase_deg);
      $fdisplay(sweep, "%.2f %.4f %.4f %.4f %0d", pin_dbm, pin_dbm + level_gain_db, level_gain_db,
                level_phase_deg, beyond);
    end
    $fclose(sweep);
    $finish(0);
  end

endmodule
