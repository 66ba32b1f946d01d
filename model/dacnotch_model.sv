`timescale 1ps/100fs
// Real-number model of the dacnotch loop around its logic RTL.
module dacnotch_model (
  input  logic              clk,
  input  logic              rst_n,
  output logic signed [4:0] y,             // decision at the last edge
  output logic signed [6:0] cancel_code,   // cancel code selected at that edge
  output real               w_edge         // integrator at that edge, quantizer steps
);

  localparam real PERIOD = 15.625e-9;
  localparam real PI = 3.141592653589793;
  localparam int COMPARATORS = 16;
  localparam int SEGMENTS = 11;
  localparam int TONES = 4;
  localparam logic [15:0] THERM_ZERO = 16'h00ff;
  localparam logic [10:0] IDLE = 11'h00f;

  // PARAMETERS
  real k;                                  // integrator coefficient
  real d_m;                                // main DAC delay, periods
  real d_c_register;                       // candidate register, periods
  real d_c_select;                         // select opening after the edge, periods
  real d_c;                                // cancellation DAC delay in effect
  real g_c;                                // cancellation DAC gain
  real tau;                                // R_DAC * C_DAC, seconds
  real offset [1:COMPARATORS];             // comparator offsets, quantizer steps
  real unit_error [1:COMPARATORS];         // main DAC units, relative
  real segment_error [0:SEGMENTS-1];       // cancellation DAC segments, relative
  int tones;
  real amplitude [1:TONES];                // codes
  real frequency [1:TONES];                // Hz
  real phase [1:TONES];                    // radians at t = 0
  logic notch_en;
  logic signed [13:0] a1, a2, b0, b1, b2;

  // PARAMETER FILE
  localparam int NAMES = 13 + 2 * COMPARATORS + SEGMENTS + 3 * TONES;

  string names [NAMES];
  real values [NAMES];
  bit seen [NAMES];

  function automatic void list_names();
    int n;
    string fixed [13] = '{"k", "d_m", "d_c_register", "d_c_select", "g_c", "tau", "tones",
                          "notch_en", "a1", "a2", "b0", "b1", "b2"};
    foreach (fixed[i]) names[i] = fixed[i];
    n = 13;
    for (int j = 1; j <= COMPARATORS; j++) names[n++] = $sformatf("offset%0d", j);
    for (int j = 1; j <= COMPARATORS; j++) names[n++] = $sformatf("unit_error%0d", j);
    for (int b = 0; b < SEGMENTS; b++) names[n++] = $sformatf("segment_error%0d", b);
    for (int i = 1; i <= TONES; i++) begin
      names[n++] = $sformatf("tone%0d_amplitude", i);
      names[n++] = $sformatf("tone%0d_frequency", i);
      names[n++] = $sformatf("tone%0d_phase", i);
    end
  endfunction

  function automatic int index_of(input string name);
    foreach (names[i]) if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return values[index_of(name)];
  endfunction

  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  function automatic int integer_of(input string file, input string name, input int low, input int high);
    real value = value_of(name);
    if (value != $rtoi(value) || value < low || value > high)
      $fatal(1, "%s: %s = %g is not an integer in %0d..%0d", file, name, value, low, high);
    return $rtoi(value);
  endfunction

  function automatic real positive(input string file, input string name);
    real value = value_of(name);
    if (!(value > 0.0)) $fatal(1, "%s: %s = %g must be positive", file, name, value);
    return value;
  endfunction

  function automatic real fraction(input string file, input string name);
    real value = value_of(name);
    if (!(value >= 0.0 && value < 1.0)) $fatal(1, "%s: %s = %g must lie in [0, 1) period", file, name, value);
    return value;
  endfunction

  function automatic real error_of(input string file, input string name);
    real value = value_of(name);
    if (!(value > -1.0)) $fatal(1, "%s: %s = %g leaves no current", file, name, value);
    return value;
  endfunction

  task automatic read_parameters(input string file);
    int fd, count, line_number, n;
    string line, name, extra;
    real value;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", file);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0) continue;
      if (count != 2 || !finite(value))
        $fatal(1, "%s:%0d: expected a name and one finite number", file, line_number);
      n = index_of(name);
      if (n < 0) $fatal(1, "%s:%0d: unknown parameter %s", file, line_number, name);
      if (seen[n]) $fatal(1, "%s:%0d: %s given twice", file, line_number, name);
      seen[n] = 1;
      values[n] = value;
    end
    $fclose(fd);

    // tone slots beyond the count stay empty
    n = index_of("tones");
    if (!seen[n]) $fatal(1, "%s: tones missing", file);
    tones = integer_of(file, "tones", 0, TONES);
    foreach (names[i]) begin
      if (i >= NAMES - 3 * (TONES - tones)) begin
        if (seen[i]) $fatal(1, "%s: %s given for %0d tones", file, names[i], tones);
      end else if (!seen[i]) begin
        $fatal(1, "%s: %s missing", file, names[i]);
      end
    end

    k = positive(file, "k");
    d_m = fraction(file, "d_m");
    d_c_register = fraction(file, "d_c_register");
    d_c_select = fraction(file, "d_c_select");
    g_c = positive(file, "g_c");
    tau = positive(file, "tau");
    for (int j = 1; j <= COMPARATORS; j++) begin
      offset[j] = value_of($sformatf("offset%0d", j));
      unit_error[j] = error_of(file, $sformatf("unit_error%0d", j));
    end
    for (int b = 0; b < SEGMENTS; b++) segment_error[b] = error_of(file, $sformatf("segment_error%0d", b));
    for (int i = 1; i <= tones; i++) begin
      amplitude[i] = value_of($sformatf("tone%0d_amplitude", i));
      frequency[i] = value_of($sformatf("tone%0d_frequency", i));
      phase[i] = value_of($sformatf("tone%0d_phase", i));
      if (frequency[i] < 0.0) $fatal(1, "%s: tone %0d has a negative frequency", file, i);
    end
    notch_en = integer_of(file, "notch_en", 0, 1);
    a1 = integer_of(file, "a1", -8192, 8191);
    a2 = integer_of(file, "a2", -8192, 8191);
    b0 = integer_of(file, "b0", -8192, 8191);
    b1 = integer_of(file, "b1", -8192, 8191);
    b2 = integer_of(file, "b2", -8192, 8191);

    // A candidate register later than the select would move a switch line twice, first to the
    // stale candidate. The model switches once, at the later of the two instants.
    d_c = (d_c_register > d_c_select) ? d_c_register : d_c_select;
  endtask

  initial begin
    string file;
    list_names();
    if (!$value$plusargs("parameters=%s", file)) $fatal(1, "no +parameters=FILE given");
    read_parameters(file);
  end

  // LOGIC
  logic [15:0] therm;
  logic [186:0] cand;
  logic signed [4:0] dout;
  logic overload;

  dacnotch_logic logic_core (
    .clk, .rst_n, .notch_en, .a1, .a2, .b0, .b1, .b2,
    .therm, .cand, .dout, .overload
  );

  // QUANTIZER
  function automatic logic [15:0] decide(input real w);
    logic [15:0] word = '0;
    for (int j = 1; j <= COMPARATORS; j++)
      if (w > (j - 8.5) + offset[j]) word[j-1] = 1'b1;
    return word;
  endfunction

  function automatic int ones(input logic [15:0] word);
    int count = 0;
    for (int j = 0; j < COMPARATORS; j++) count += word[j];
    return count;
  endfunction

  // MAIN DAC
  // unit j steers to the positive side when comparator j has decided high
  function automatic real main_current(input logic [15:0] word);
    real current = 0.0;
    for (int j = 1; j <= COMPARATORS; j++)
      current += (word[j-1] ? 0.5 : -0.5) * (1.0 + unit_error[j]);
    return current;
  endfunction

  // CANCELLATION DAC
  // seven thermometer segments of 16 units, then binary 1, 2, 4 and 8
  function automatic real segment_units(input int b);
    return (b < 7) ? 16.0 : real'(1 << (b - 7));
  endfunction

  function automatic real cancel_current(input logic [10:0] pattern);
    real sum = 0.0;
    for (int b = 0; b < SEGMENTS; b++)
      sum += (pattern[b] ? 0.5 : -0.5) * segment_units(b) * (1.0 + segment_error[b]);
    return g_c * sum;
  endfunction

  function automatic int code_of(input logic [10:0] pattern);
    return 16 * ones({9'd0, pattern[6:0]}) + pattern[10:7] - 64;
  endfunction

  // INPUT
  function automatic real tone_charge(input real t0, input real t1);
    real charge = 0.0;
    real omega;
    for (int i = 1; i <= tones; i++) begin
      if (frequency[i] == 0.0) begin
        charge += amplitude[i] * $sin(phase[i]) * (t1 - t0);
      end else begin
        omega = 2.0 * PI * frequency[i];
        charge += amplitude[i] / omega * ($cos(omega * t0 + phase[i]) - $cos(omega * t1 + phase[i]));
      end
    end
    return charge;
  endfunction

  // INTEGRATION
  real w;                                  // integrator, quantizer steps
  real i_r;                                // current in R_DAC, codes
  real main_before, main_now;
  real cancel_before, cancel_now;
  int edge_index;                          // last edge, -1 in reset

  // Currents are constant between the edge and each DAC's switching instant, so w and i_r
  // are integrated in closed form piece by piece, the high-pass by its exponential. Every
  // term is formed in the order dacnotch.loopmodel uses, so both give the same doubles.
  task automatic advance(input real t0, input real t1);
    real edge_time, switch_m, switch_c, lower, upper;
    real start, stop, h, middle, main, cancel, decay, charge;
    real times [4];
    int count;

    // switching instants inside the interval, in order, equal ones merged
    edge_time = edge_index * PERIOD;
    switch_m = edge_time + d_m * PERIOD;
    switch_c = edge_time + d_c * PERIOD;
    lower = (switch_m < switch_c) ? switch_m : switch_c;
    upper = (switch_m < switch_c) ? switch_c : switch_m;
    count = 0;
    times[count++] = t0;
    if (t0 < lower && lower < t1) times[count++] = lower;
    if (t0 < upper && upper < t1 && upper != lower) times[count++] = upper;
    times[count++] = t1;

    charge = 0.0;
    for (int s = 0; s < count - 1; s++) begin
      start = times[s];
      stop = times[s+1];
      h = stop - start;
      middle = 0.5 * (start + stop) - edge_time;
      main = (middle < d_m * PERIOD) ? main_before : main_now;
      cancel = (middle < d_c * PERIOD) ? cancel_before : cancel_now;
      decay = $exp(-h / tau);
      charge = charge + tone_charge(start, stop);
      charge = charge - main * h;
      charge = charge - (cancel - i_r) * tau * (1.0 - decay);
      i_r = cancel + (i_r - cancel) * decay;
    end
    w = w + k / PERIOD * charge;
  endtask

  // EDGE
  // The comparators decide on w at the edge. The word is assigned nonblocking, so the resonator
  // clocks in the word of the period before.
  always @(posedge clk) begin
    if (!rst_n) begin
      therm <= THERM_ZERO;
      w = 0.0;
      main_before = main_current(THERM_ZERO);
      cancel_before = cancel_current(IDLE);
      i_r = cancel_before;
      edge_index = -1;
    end else begin
      therm <= decide(w);
      edge_index = edge_index + 1;
    end
  end

  // PERIOD
  // Evaluated at the falling edge, when the new word and the updated candidates are stable. The
  // candidate is picked by the count of ones, as the resonator counts them; a bubble in the word
  // would open two selects in the cdac.
  always @(negedge clk) begin
    logic [10:0] pattern;
    if (rst_n && edge_index >= 0) begin
      if (edge_index > 0 && dout != y) $fatal(1, "dout %0d does not repeat the decision %0d", dout, y);
      pattern = cand[11 * ones(therm) +: 11];
      main_now = main_current(therm);
      cancel_now = cancel_current(pattern);
      y = ones(therm) - 8;
      cancel_code = code_of(pattern);
      w_edge = w;

      advance(edge_index * PERIOD, edge_index * PERIOD + PERIOD);
      main_before = main_now;
      cancel_before = cancel_now;
    end
  end

endmodule
