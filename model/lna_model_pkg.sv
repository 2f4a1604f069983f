// Constants, parameter file reader and noise source shared by the LNA model and its benches
`timescale 1ps / 1ps

package lna_model_pkg;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0_KELVIN = 290.0;
  localparam real LN10 = 2.302585092994046;
  localparam real PI = 3.141592653589793;
  localparam real INFINITY = 1.0 / 0.0;

  // Keys of the parameter file, corner first
  localparam int KEY_COUNT = 11;

  // Icarus 13 does not support unpacked structs, so a class holds one corner's parameters.
  class lna_params;
    string corner;
    real gain_db;
    real phase_deg;
    real nf_db;
    real pin_max_dbm;
    real am_1;
    real am_2;
    real am_3;
    real pm_1;
    real pm_2;
    real pm_3;
  endclass

  // A case list stands in for a string array parameter, which Icarus does not support yet.
  function automatic string key_name(int key);
    case (key)
      0: return "corner";
      1: return "gain_db";
      2: return "phase_deg";
      3: return "nf_db";
      4: return "pin_max_dbm";
      5: return "am_1";
      6: return "am_2";
      7: return "am_3";
      8: return "pm_1";
      9: return "pm_2";
      10: return "pm_3";
      default: return "";
    endcase
  endfunction

  function automatic bit finite(real value);
    return value == value && value != INFINITY && value != -INFINITY;
  endfunction

  function automatic real wrap_deg(real angle);
    while (angle > 180.0) angle -= 360.0;
    while (angle <= -180.0) angle += 360.0;
    return angle;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Decimal number with optional sign, point and exponent (no nan, inf or hex)
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    int exponent_digits = 0;

    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;

    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  // Reads one corner's parameter file and stops the run on any fault in it.
  // The reader names the instance that asked, so the message says who stopped.
  task automatic read_params(input string path, input string reader, output lna_params params);
    integer file;
    integer line_number;
    integer fields;
    integer key;
    string line;
    string name;
    string value;
    string extra;
    string missing;
    real number;
    real values [KEY_COUNT];
    int seen [KEY_COUNT];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open parameter file %s", reader, path);
    for (key = 0; key < KEY_COUNT; key++) seen[key] = 0;
    params = new;

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      name = "";
      value = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s", name, value, extra);
      if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;

      if (fields == 1)
        $fatal(1, "%s: %s line %0d: %s has no value", reader, path, line_number, name);
      if (fields > 2)
        $fatal(1, "%s: %s line %0d: more than one value after %s", reader, path, line_number, name);

      key = -1;
      for (int index = 0; index < KEY_COUNT; index++)
        if (name == key_name(index)) key = index;
      if (key < 0)
        $fatal(1, "%s: %s line %0d: unknown key %s", reader, path, line_number, name);
      if (seen[key])
        $fatal(1, "%s: %s line %0d: %s given twice", reader, path, line_number, name);
      seen[key] = 1;

      if (key == 0) begin
        params.corner = value;
        continue;
      end
      if (!is_number(value))
        $fatal(1, "%s: %s line %0d: %s is not a number (%s)", reader, path, line_number, name, value);
      number = value.atoreal();
      if (!finite(number))
        $fatal(1, "%s: %s line %0d: %s is not finite (%s)", reader, path, line_number, name, value);
      values[key] = number;
    end
    $fclose(file);

    missing = "";
    for (key = 0; key < KEY_COUNT; key++)
      if (!seen[key]) missing = {missing, " ", key_name(key)};
    if (missing.len() > 0) $fatal(1, "%s: %s: missing%s", reader, path, missing);

    params.gain_db = values[1];
    params.phase_deg = values[2];
    params.nf_db = values[3];
    params.pin_max_dbm = values[4];
    params.am_1 = values[5];
    params.am_2 = values[6];
    params.am_3 = values[7];
    params.pm_1 = values[8];
    params.pm_2 = values[9];
    params.pm_3 = values[10];
  endtask

  // Complex Gaussian sample with E|n|^2 = power, half in I and half in Q (Box-Muller)
  task automatic complex_gaussian(inout integer seed, input real power,
                                  output real noise_i, output real noise_q);
    reg [31:0] draw;
    real radius_draw;
    real angle_draw;
    real radius;

    // Shift the draw into (0, 1] so the logarithm stays finite.
    draw = $random(seed);
    radius_draw = (draw + 1.0) / 4294967296.0;
    draw = $random(seed);
    angle_draw = draw / 4294967296.0;

    radius = $sqrt(-power * $ln(radius_draw));
    noise_i = radius * $cos(2.0 * PI * angle_draw);
    noise_q = radius * $sin(2.0 * PI * angle_draw);
  endtask

endpackage
