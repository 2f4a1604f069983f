// The 24 GHz LNA is modelled on its complex envelope as a complex gain whose magnitude and phase
// bend with the drive level (AM-AM and AM-PM), behind an input-referred noise source. On each
// rising clock edge we add the noise to the input and apply the gain at the drive
// x = |a|^2 / p_max. Above the drive where the output power stops rising, the gain curve is
// frozen at that point, so the output never falls as the drive rises. Every number comes from
// the corner's parameter file (+lna_params=FILE).
`timescale 1ps / 1ps

module lna_model #(
  parameter real SAMPLE_RATE_HZ = 1.0e9,
  parameter integer SEED = 1
) (
  input  bit   clk,
  input  real  in_i,
  input  real  in_q,
  output real  out_i,
  output real  out_q,
  output logic beyond_fit
);
  import lna_model_pkg::*;

  string path;
  string corner;
  real gain_db;
  real phase_deg;
  real nf_db;
  real pin_max_dbm;
  real am_1;
  real am_2;
  real pm_1;
  real pm_2;

  real p_max_w;
  real noise_power_w;
  bit peaked;
  real x_peak;
  bit loaded = 0;
  integer seed = SEED;

  function automatic real gain_change_db(real x);
    return am_1 * x + am_2 * x * x;
  endfunction

  function automatic real phase_change_deg(real x);
    return pm_1 * x + pm_2 * x * x;
  endfunction

  // Smallest positive root of 1 + (ln10/10) x (am_1 + 2 am_2 x) = 0, where the output power peaks
  task automatic find_peak(output bit found, output real x);
    real quadratic;
    real linear;
    real discriminant;
    real half_sum;
    real roots [2];

    quadratic = 2.0 * LN10 / 10.0 * am_2;
    linear = LN10 / 10.0 * am_1;
    found = 0;
    x = INFINITY;

    if (quadratic == 0.0) begin
      if (linear < 0.0) begin
        found = 1;
        x = -1.0 / linear;
      end
    end else begin
      discriminant = linear * linear - 4.0 * quadratic;
      if (discriminant >= 0.0) begin
        // Take the root pair from the stable form to avoid cancellation when am_2 is small.
        half_sum = -0.5 * (linear + (linear >= 0.0 ? 1.0 : -1.0) * $sqrt(discriminant));
        roots[0] = half_sum / quadratic;
        roots[1] = 1.0 / half_sum;
        for (int index = 0; index < 2; index++)
          if (roots[index] > 0.0 && roots[index] < x) begin
            found = 1;
            x = roots[index];
          end
      end
    end
  endtask

  // Parameters
  initial begin
    if (!$value$plusargs("lna_params=%s", path))
      $fatal(1, "%m: no parameter file, give +lna_params=FILE");
    read_params(path, $sformatf("%m"), corner, gain_db, phase_deg, nf_db, pin_max_dbm,
                am_1, am_2, pm_1, pm_2);
    if (nf_db < 0.0)
      $fatal(1, "%m: %s: nf_db %g is below 0 dB", path, nf_db);

    p_max_w = 1.0e-3 * $pow(10.0, pin_max_dbm / 10.0);
    noise_power_w = ($pow(10.0, nf_db / 10.0) - 1.0) * BOLTZMANN * T0_KELVIN * SAMPLE_RATE_HZ;
    find_peak(peaked, x_peak);
    loaded = 1;
  end

  // One sample a rising edge
  always @(posedge clk) begin : sample
    real noise_i;
    real noise_q;
    real a_i;
    real a_q;
    real x;
    real level;
    real magnitude;
    real angle;

    if (!loaded) $fatal(1, "%m: clocked before the parameter file was read");

    // input-referred noise
    complex_gaussian(seed, noise_power_w, noise_i, noise_q);
    a_i = in_i + noise_i;
    a_q = in_q + noise_q;
    x = (a_i * a_i + a_q * a_q) / p_max_w;

    // AM-AM and AM-PM, frozen past the output peak
    level = (peaked && x > x_peak) ? x_peak : x;
    magnitude = $pow(10.0, (gain_db + gain_change_db(level)) / 20.0);
    if (level < x) magnitude = magnitude * $sqrt(level / x);
    angle = PI / 180.0 * (phase_deg + phase_change_deg(level));

    // complex gain
    out_i <= magnitude * (a_i * $cos(angle) - a_q * $sin(angle));
    out_q <= magnitude * (a_i * $sin(angle) + a_q * $cos(angle));
    beyond_fit <= x > 1.0;
  end

endmodule
