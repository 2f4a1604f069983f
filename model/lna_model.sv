// The 24 GHz LNA is modelled on its complex envelope as a complex gain behind an input-referred
// noise source, with every number from the corner's parameter file (+lna_params=FILE). Up to the
// drive x = |a|^2 / p_max = 1 the gain in dB and the phase follow cubics in x (AM-AM and AM-PM).
// Beyond it we carry the gain on in dB at its slope at x = 1, kept between -1 and 0 dB/dB, and hold
// the phase. If the output power stops rising inside the fit, the output and the phase are frozen
// there for every larger drive.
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

  localparam integer HOLD_GRID = 10000;
  localparam integer HOLD_BISECTIONS = 60;

  string path;
  lna_params params;

  real p_max_w;
  real noise_power_w;
  real slope_db;
  bit held;
  real x_hold;
  bit loaded = 0;
  integer seed = SEED;

  function automatic real gain_change_db(real x);
    return params.am_1 * x + params.am_2 * x * x + params.am_3 * x * x * x;
  endfunction

  function automatic real phase_change_deg(real x);
    return params.pm_1 * x + params.pm_2 * x * x + params.pm_3 * x * x * x;
  endfunction

  // Slope of the output power in dB per dB of input
  function automatic real output_slope(real x);
    return 1.0 + LN10 / 10.0 * x
           * (params.am_1 + 2.0 * params.am_2 * x + 3.0 * params.am_3 * x * x);
  endfunction

  // First drive in (0, 1] where the output stops rising.
  // The grid comes first so that bisection starts on the first crossing, not on a later one.
  task automatic find_hold(output bit found, output real x);
    real low;
    real high;

    found = 0;
    x = INFINITY;
    for (int step = 1; step <= HOLD_GRID && !found; step++)
      if (output_slope(1.0 * step / HOLD_GRID) <= 0.0) begin
        found = 1;
        low = 1.0 * (step - 1) / HOLD_GRID;
        high = 1.0 * step / HOLD_GRID;
      end

    if (found) begin
      for (int iteration = 0; iteration < HOLD_BISECTIONS; iteration++) begin
        x = 0.5 * (low + high);
        if (output_slope(x) <= 0.0) high = x;
        else low = x;
      end
      x = high;
    end
  endtask

  // Parameters
  initial begin
    if (!$value$plusargs("lna_params=%s", path))
      $fatal(1, "%m: no parameter file, give +lna_params=FILE");
    read_params(path, $sformatf("%m"), params);
    if (params.nf_db < 0.0)
      $fatal(1, "%m: %s: nf_db %g is below 0 dB", path, params.nf_db);

    p_max_w = 1.0e-3 * $pow(10.0, params.pin_max_dbm / 10.0);
    noise_power_w = ($pow(10.0, params.nf_db / 10.0) - 1.0) * BOLTZMANN * T0_KELVIN
                    * SAMPLE_RATE_HZ;

    // Clamp the slope beyond the fit so that the gain never rises there and the output never falls.
    // The -1 dB/dB side only binds when the output has already stopped rising inside the fit,
    // and there the hold below takes over.
    slope_db = LN10 / 10.0 * (params.am_1 + 2.0 * params.am_2 + 3.0 * params.am_3);
    if (slope_db > 0.0) slope_db = 0.0;
    if (slope_db < -1.0) slope_db = -1.0;
    find_hold(held, x_hold);
    loaded = 1;
  end

  // One sample a rising edge
  always @(posedge clk) begin : sample
    real noise_i;
    real noise_q;
    real a_i;
    real a_q;
    real x;
    real change_db;
    real change_deg;
    real magnitude;
    real angle;

    if (!loaded) $fatal(1, "%m: clocked before the parameter file was read");

    // input-referred noise
    complex_gaussian(seed, noise_power_w, noise_i, noise_q);
    a_i = in_i + noise_i;
    a_q = in_q + noise_q;
    x = (a_i * a_i + a_q * a_q) / p_max_w;

    // AM-AM and AM-PM
    if (held && x > x_hold) begin
      change_db = gain_change_db(x_hold) - 10.0 * $log10(x / x_hold);
      change_deg = phase_change_deg(x_hold);
    end else if (x > 1.0) begin
      change_db = gain_change_db(1.0) + slope_db * 10.0 * $log10(x);
      change_deg = phase_change_deg(1.0);
    end else begin
      change_db = gain_change_db(x);
      change_deg = phase_change_deg(x);
    end
    magnitude = $pow(10.0, (params.gain_db + change_db) / 20.0);
    angle = PI / 180.0 * (params.phase_deg + change_deg);

    // complex gain
    out_i <= magnitude * (a_i * $cos(angle) - a_q * $sin(angle));
    out_q <= magnitude * (a_i * $sin(angle) + a_q * $cos(angle));
    beyond_fit <= x > 1.0;
  end

endmodule
