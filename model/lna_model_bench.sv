// Clock, tone and noise source around the LNA model, and the measurements made with them
`timescale 1ps / 1ps

module lna_model_bench #(
  parameter real SAMPLE_RATE_HZ = 1.0e9,
  parameter integer MODEL_SEED = 1,
  parameter integer SOURCE_SEED = 2,
  parameter integer TONE_PERIOD = 16,
  parameter integer TONE_SAMPLES = 4096,
  parameter integer NOISE_SAMPLES = 32768,
  parameter real SMALL_TONE_BACKOFF_DB = 30.0
);
  import lna_model_pkg::*;

  localparam real HALF_PERIOD_PS = 0.5e12 / SAMPLE_RATE_HZ;

  bit clk = 0;
  real in_i = 0.0;
  real in_q = 0.0;
  real out_i;
  real out_q;
  logic beyond_fit;

  integer source_seed = SOURCE_SEED;
  integer samples = 0;
  integer nonfinite_samples = 0;
  integer unknown_flags = 0;

  lna_model #(
    .SAMPLE_RATE_HZ(SAMPLE_RATE_HZ),
    .SEED(MODEL_SEED)
  ) model (
    .clk(clk),
    .in_i(in_i),
    .in_q(in_q),
    .out_i(out_i),
    .out_q(out_q),
    .beyond_fit(beyond_fit)
  );

  // One clock period with the given input, with every output sample checked
  task automatic clock_sample(input real drive_i, input real drive_q);
    in_i = drive_i;
    in_q = drive_q;
    #(HALF_PERIOD_PS) clk = 1;
    #(HALF_PERIOD_PS) clk = 0;

    samples++;
    if (!finite(out_i) || !finite(out_q)) nonfinite_samples++;
    if ($isunknown(beyond_fit)) unknown_flags++;
  endtask

  // Tone of available power pin_dbm, correlated with the output for gain and phase.
  // The tone turns once every TONE_PERIOD samples, off the carrier by fs / TONE_PERIOD, so both
  // I and Q are driven.
  // The beyond flag of the level is set only when beyond_fit was high on every sample, because
  // at exactly pin_max the model's noise flips beyond_fit on about half of them.
  task automatic measure_tone(input real pin_dbm, input integer count, output real gain_db,
                              output real phase_deg, output bit beyond);
    real amplitude;
    real angle;
    real drive_i;
    real drive_q;
    real cross_real;
    real cross_imag;
    real drive_power;
    integer flagged;

    amplitude = $sqrt(1.0e-3 * $pow(10.0, pin_dbm / 10.0));
    cross_real = 0.0;
    cross_imag = 0.0;
    drive_power = 0.0;
    flagged = 0;

    for (int index = 0; index < count; index++) begin
      angle = 2.0 * PI * (index % TONE_PERIOD) / TONE_PERIOD;
      drive_i = amplitude * $cos(angle);
      drive_q = amplitude * $sin(angle);
      clock_sample(drive_i, drive_q);

      // output times conjugate input
      cross_real += out_i * drive_i + out_q * drive_q;
      cross_imag += out_q * drive_i - out_i * drive_q;
      drive_power += drive_i * drive_i + drive_q * drive_q;
      if (beyond_fit === 1'b1) flagged++;
    end

    gain_db = 10.0 * $log10(cross_real * cross_real + cross_imag * cross_imag)
              - 20.0 * $log10(drive_power);
    phase_deg = 180.0 / PI * $atan2(cross_imag, cross_real);
    beyond = flagged == count;
  endtask

  // Source noise at T0 and no signal, against the measured small-signal gain
  task automatic measure_noise_figure(input real gain_db, input integer count, output real nf_db);
    real source_power;
    real noise_i;
    real noise_q;
    real output_power;

    source_power = BOLTZMANN * T0_KELVIN * SAMPLE_RATE_HZ;
    output_power = 0.0;
    for (int index = 0; index < count; index++) begin
      complex_gaussian(source_seed, source_power, noise_i, noise_q);
      clock_sample(noise_i, noise_q);
      output_power += out_i * out_i + out_q * out_q;
    end
    output_power = output_power / count;
    nf_db = 10.0 * $log10(output_power / ($pow(10.0, gain_db / 10.0) * source_power));
  endtask

  // Gain and phase of a tone SMALL_TONE_BACKOFF_DB below pin_max, then the noise figure
  task automatic measure_small_signal(input real pin_max_dbm, output real gain_db,
                                      output real phase_deg, output real nf_db, output bit beyond);
    measure_tone(pin_max_dbm - SMALL_TONE_BACKOFF_DB, TONE_SAMPLES, gain_db, phase_deg, beyond);
    measure_noise_figure(gain_db, NOISE_SAMPLES, nf_db);
  endtask

endmodule
