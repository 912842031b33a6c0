// DIPSHA real-number model

`timescale 1ns/1fs

package dipsha_model_params;

  localparam int KEY_COUNT = 28;

  string keys [KEY_COUNT] = '{
    "tck", "trelease", "first", "count", "ain", "fin", "phin", "vdc", "pin_trim_x", "pin_trim_y",
    "gain_x", "gain_y", "offset_x", "offset_y", "skew_x", "skew_y", "hd2_x", "hd2_y",
    "hd3_x", "hd3_y", "trim_step_x", "trim_step_y", "slew", "tau", "vlin", "thold", "noise",
    "seed"};

  real values [KEY_COUNT];
  int lines [KEY_COUNT];

  function automatic int key_index(string key);
    for (int i = 0; i < KEY_COUNT; i++)
      if (keys[i] == key)
        return i;
    return -1;
  endfunction

  function automatic real real_value(string key);
    int index;
    index = key_index(key);
    if (index < 0)
      $fatal(1, "dipsha_model_params: no key %s", key);
    return values[index];
  endfunction

  function automatic longint integer_value(string key);
    return longint'(real_value(key));
  endfunction

  function automatic bit is_integer_key(string key);
    return key == "first" || key == "count" || key == "pin_trim_x" || key == "pin_trim_y" ||
           key == "seed";
  endfunction

  // Compare with character codes (space, tab, line feed, carriage return),
  // because Icarus reads "\r" in a string literal as a plain r.
  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Split a line into name and value, ignoring a comment; count is the number of fields.
  task automatic split(input string line, output int count, output string name,
                       output string value);
    string field;
    int i;
    count = 0;
    name = "";
    value = "";
    i = 0;
    while (i < line.len() && line[i] != "#") begin
      if (is_space(line[i]))
        i++;
      else begin
        field = "";
        while (i < line.len() && !is_space(line[i]) && line[i] != "#") begin
          field = {field, line.substr(i, i)};
          i++;
        end
        count++;
        if (count == 1)
          name = field;
        else if (count == 2)
          value = field;
      end
    end
  endtask

  // Accept a plain decimal number only. Each simulator's own conversion
  // stops quietly at the first bad character, so the whole text is checked here.
  function automatic bit is_real(string text);
    int i, digits, exponent_digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      exponent_digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0)
        return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_integer(string text);
    if (text.len() == 0 || text.len() > 12)
      return 0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i]))
        return 0;
    return 1;
  endfunction

  function automatic longint to_integer(string text);
    longint number;
    byte digit;
    number = 0;
    for (int i = 0; i < text.len(); i++) begin
      digit = text[i] - "0";
      number = number * 10 + longint'(digit);
    end
    return number;
  endfunction

  // Stop on a value outside its key's range.
  task automatic check_range(string path, string key, bit ok, string rule);
    if (!ok)
      $fatal(1, "dipsha_model_params: %s line %0d: %s must be %s", path,
             lines[key_index(key)], key, rule);
  endtask

  // Read every key of a parameter file exactly once, or stop.
  task automatic read_parameters(string path);
    int file, count, line_number, index, scanned;
    string line, name, value;
    real number;

    for (int i = 0; i < KEY_COUNT; i++)
      lines[i] = 0;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "dipsha_model_params: cannot read parameter file %s", path);

    // parse each line
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      split(line, count, name, value);
      if (count == 0)
        continue;
      if (count != 2)
        $fatal(1, "dipsha_model_params: %s line %0d: expected a name and a value", path,
               line_number);
      index = key_index(name);
      if (index < 0)
        $fatal(1, "dipsha_model_params: %s line %0d: unknown key %s", path, line_number, name);
      if (lines[index] != 0)
        $fatal(1, "dipsha_model_params: %s line %0d: key %s repeats line %0d", path,
               line_number, name, lines[index]);
      if (is_integer_key(name)) begin
        if (!is_integer(value))
          $fatal(1, "dipsha_model_params: %s line %0d: %s is not a whole number: %s", path,
                 line_number, name, value);
        values[index] = real'(to_integer(value));
      end else begin
        if (!is_real(value))
          $fatal(1, "dipsha_model_params: %s line %0d: %s is not a number: %s", path,
                 line_number, name, value);
        scanned = $sscanf(value, "%f", number);
        if (scanned != 1 || !(number > -1.0e300 && number < 1.0e300))
          $fatal(1, "dipsha_model_params: %s line %0d: %s is out of range: %s", path,
                 line_number, name, value);
        values[index] = number;
      end
      lines[index] = line_number;
    end
    $fclose(file);

    // check that nothing is missing
    for (int i = 0; i < KEY_COUNT; i++)
      if (lines[i] == 0)
        $fatal(1, "dipsha_model_params: %s: key %s is missing", path, keys[i]);

    // check the ranges
    check_range(path, "tck", real_value("tck") > 0.0, "positive");
    check_range(path, "trelease", real_value("trelease") > 0.0, "positive");
    check_range(path, "count", integer_value("count") > 0, "at least 1");
    check_range(path, "pin_trim_x", integer_value("pin_trim_x") <= 1, "0 or 1");
    check_range(path, "pin_trim_y", integer_value("pin_trim_y") <= 1, "0 or 1");
    check_range(path, "slew", real_value("slew") > 0.0, "positive");
    check_range(path, "tau", real_value("tau") > 0.0, "positive");
    check_range(path, "vlin", real_value("vlin") >= 0.0, "at least 0");
    check_range(path, "thold", real_value("thold") > 0.0, "positive");
    check_range(path, "noise", real_value("noise") >= 0.0, "at least 0");
    check_range(path, "seed", integer_value("seed") >= 1 && integer_value("seed") <= 64'sd4294967295,
                "between 1 and 4294967295");
  endtask

endpackage

module dipsha_model (
  input  logic ck,
  input  logic rst_n,
  input  logic trim_x,
  input  logic trim_y,
  output logic chy,
  output real  vout,
  output real  tsample,
  output int   sample
);
  import dipsha_model_params::*;

  localparam int X = 0;
  localparam int Y = 1;
  localparam real TWO_PI = 2.0 * 3.14159265358979323846;

  real ain, fin, phin, vdc, omega;
  real gain [2], offset [2], skew [2], hd2 [2], hd3 [2], trim_step [2];
  real slew, tau, vlin, thold, noise;

  int unsigned prng;
  real v;
  int held_index;
  int next_index;
  bit loaded;

  // Read the parameters
  initial begin
    string path;
    if (!$value$plusargs("dipsha_params=%s", path))
      $fatal(1, "dipsha_model: +dipsha_params=FILE is missing");
    read_parameters(path);

    ain = real_value("ain");
    fin = real_value("fin");
    phin = real_value("phin");
    vdc = real_value("vdc");

    // Form 2*pi*fin once. Verilator regroups a product that begins with a
    // constant, which moves its last bit away from what Icarus computes.
    omega = TWO_PI * fin;

    // Channels, then the shared amplifier
    gain[X] = real_value("gain_x");
    gain[Y] = real_value("gain_y");
    offset[X] = real_value("offset_x");
    offset[Y] = real_value("offset_y");
    skew[X] = real_value("skew_x");
    skew[Y] = real_value("skew_y");
    hd2[X] = real_value("hd2_x");
    hd2[Y] = real_value("hd2_y");
    hd3[X] = real_value("hd3_x");
    hd3[Y] = real_value("hd3_y");
    trim_step[X] = real_value("trim_step_x");
    trim_step[Y] = real_value("trim_step_y");
    slew = real_value("slew");
    tau = real_value("tau");
    vlin = real_value("vlin");
    thold = real_value("thold");
    noise = real_value("noise");
    prng = 32'(integer_value("seed"));
  end

  // Start with X held at zero, so Y tracks first
  initial begin
    chy = 1'b0;
    vout = 0.0;
    tsample = 0.0;
    v = 0.0;
    held_index = -1;
    next_index = -1;
    loaded = 1'b0;
  end

  // Drop the index at once in reset
  assign sample = rst_n ? held_index : -1;

  function automatic real x(real t);
    return vdc + ain * $sin(omega * t + phin);
  endfunction

  function automatic real s(int c, real u);
    return u + hd2[c] * u * u + hd3[c] * u * u * u;
  endfunction

  function automatic real e_settle(real v_previous, real target);
    real d, magnitude, direction, ts;
    d = target - v_previous;
    magnitude = d < 0.0 ? -d : d;
    direction = d < 0.0 ? -1.0 : 1.0;
    if (magnitude <= vlin)
      return -d * $exp(-thold / tau);
    ts = (magnitude - vlin) / slew;
    if (ts >= thold)
      return -direction * (magnitude - slew * thold);
    return -direction * vlin * $exp(-(thold - ts) / tau);
  endfunction

  function automatic real uniform();
    prng ^= prng << 13;
    prng ^= prng >> 17;
    prng ^= prng << 5;
    return real'(prng) / 4294967296.0;
  endfunction

  // Draw N(0,1) by Box-Muller. The two simulators give different sequences
  // from $random and $dist_normal, so the generator is written out here.
  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
  endfunction

  function automatic real n();
    return noise * gaussian();
  endfunction

  // Take one sample on channel c at this ck fall and hold it
  task automatic hold(int c, int k);
    real now, t_edge, t_k, target;
    bit trim;

    // Take the edge time in whole femtoseconds, so both simulators give the same double.
    now = $realtime;
    t_edge = real'(longint'(now * 1.0e6)) / 1.0e15;
    trim = c == X ? trim_x : trim_y;
    t_k = t_edge + skew[c] + (trim ? trim_step[c] : 0.0);
    target = gain[c] * s(c, x(t_k)) + offset[c];
    v = target + e_settle(v, target) + n();
    vout = v;
    tsample = t_k;
    held_index = k;
    chy = c == Y;
  endtask

  // Toggle the divider on every ck fall, reset or not
  always @(negedge ck) begin
    int tracking;
    tracking = chy ? X : Y;
    if (!rst_n)
      loaded = 1'b0;

    // Load the divider at the first fall after release. A Y sample due
    // at that edge goes ahead, an X one does not, so X then tracks.
    if (rst_n && !loaded) begin
      loaded = 1'b1;
      if (tracking == Y)
        hold(Y, -1);
      next_index = 0;
    end else if (loaded) begin
      hold(tracking, next_index);
      next_index++;
    end else
      hold(tracking, -1);
  end

endmodule
