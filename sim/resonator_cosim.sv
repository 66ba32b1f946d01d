`timescale 1ns/1ps
// Co-simulation wrapper that starts the logic from the loop model's settled state.
// Ports are split to 32 bits or less and declared ascending, because the Icarus shim of
// d_cosim carries at most 32 bits a port and hands each port over left bit first. The
// d_cosim order is then clk, rst_n, therm[0..15], cand_0[0..10] ... cand_16[0..10],
// dout[0..4], every vector from its bit 0; cand_i is candidate i (y = i - 8). The overload
// flag stays inside, because the loop netlist bridges exactly these ports.
module resonator_cosim (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [0:15]  therm,
  output logic [0:10]  cand_0,
  output logic [0:10]  cand_1,
  output logic [0:10]  cand_2,
  output logic [0:10]  cand_3,
  output logic [0:10]  cand_4,
  output logic [0:10]  cand_5,
  output logic [0:10]  cand_6,
  output logic [0:10]  cand_7,
  output logic [0:10]  cand_8,
  output logic [0:10]  cand_9,
  output logic [0:10]  cand_10,
  output logic [0:10]  cand_11,
  output logic [0:10]  cand_12,
  output logic [0:10]  cand_13,
  output logic [0:10]  cand_14,
  output logic [0:10]  cand_15,
  output logic [0:10]  cand_16,
  output logic [0:4]   dout
);

  localparam int LEVELS = 17;
  localparam int WINDOW = 32;

  logic notch_en;
  logic signed [13:0] a1, a2, b0, b1, b2;
  logic [15:0] therm_word;
  logic [186:0] cand;
  logic [4:0] dout_word;
  logic overload;

  for (genvar j = 0; j < 16; j++) begin : input_bit
    assign therm_word[j] = therm[j];
  end

  for (genvar j = 0; j < 11; j++) assign cand_0[j] = cand[0 + j];
  for (genvar j = 0; j < 11; j++) assign cand_1[j] = cand[11 + j];
  for (genvar j = 0; j < 11; j++) assign cand_2[j] = cand[22 + j];
  for (genvar j = 0; j < 11; j++) assign cand_3[j] = cand[33 + j];
  for (genvar j = 0; j < 11; j++) assign cand_4[j] = cand[44 + j];
  for (genvar j = 0; j < 11; j++) assign cand_5[j] = cand[55 + j];
  for (genvar j = 0; j < 11; j++) assign cand_6[j] = cand[66 + j];
  for (genvar j = 0; j < 11; j++) assign cand_7[j] = cand[77 + j];
  for (genvar j = 0; j < 11; j++) assign cand_8[j] = cand[88 + j];
  for (genvar j = 0; j < 11; j++) assign cand_9[j] = cand[99 + j];
  for (genvar j = 0; j < 11; j++) assign cand_10[j] = cand[110 + j];
  for (genvar j = 0; j < 11; j++) assign cand_11[j] = cand[121 + j];
  for (genvar j = 0; j < 11; j++) assign cand_12[j] = cand[132 + j];
  for (genvar j = 0; j < 11; j++) assign cand_13[j] = cand[143 + j];
  for (genvar j = 0; j < 11; j++) assign cand_14[j] = cand[154 + j];
  for (genvar j = 0; j < 11; j++) assign cand_15[j] = cand[165 + j];
  for (genvar j = 0; j < 11; j++) assign cand_16[j] = cand[176 + j];

  for (genvar j = 0; j < 5; j++) begin : dout_bit
    assign dout[j] = dout_word[j];
  end

  dacnotch_logic dut (
    .clk, .rst_n, .notch_en, .a1, .a2, .b0, .b1, .b2,
    .therm(therm_word), .cand, .dout(dout_word), .overload
  );

  // FILE READING
  integer fd;

  function automatic integer scalar(input string file, input string name);
    string found;
    integer value;
    if ($fscanf(fd, "%s", found) != 1 || found != name)
      $fatal(1, "%s: expected %s", file, name);
    if ($fscanf(fd, "%d", value) != 1)
      $fatal(1, "%s: %s has no value", file, name);
    return value;
  endfunction

  function automatic void range_check(input string file, input string name, input integer value,
                                      input integer low, input integer high);
    if (value < low || value > high)
      $fatal(1, "%s: %s = %0d outside %0d..%0d", file, name, value, low, high);
  endfunction

  // COEFFICIENTS
  initial begin
    fd = $fopen("resonator.coef", "r");
    if (fd == 0) $fatal(1, "resonator.coef missing");
    notch_en = scalar("resonator.coef", "notch_en");
    a1 = scalar("resonator.coef", "a1");
    a2 = scalar("resonator.coef", "a2");
    b0 = scalar("resonator.coef", "b0");
    b1 = scalar("resonator.coef", "b1");
    b2 = scalar("resonator.coef", "b2");
    $fclose(fd);
  end

  // SETTLED STATE
  integer state_a1, state_a2, state_b0, state_b1, state_b2, state_k1;
  integer state_p, state_u_previous, state_y_previous;
  integer state_pattern [LEVELS];
  integer state_error [LEVELS];
  integer state_overload, state_run;
  integer state_flag [WINDOW];
  logic [LEVELS-1:0][10:0] state_patterns;
  logic [LEVELS-1:0][12:0] state_errors;
  logic [WINDOW-1:0] state_history;

  initial begin
    string found;
    fd = $fopen("resonator.state", "r");
    if (fd == 0) $fatal(1, "resonator.state missing");
    state_a1 = scalar("resonator.state", "a1");
    state_a2 = scalar("resonator.state", "a2");
    state_b0 = scalar("resonator.state", "b0");
    state_b1 = scalar("resonator.state", "b1");
    state_b2 = scalar("resonator.state", "b2");
    state_k1 = scalar("resonator.state", "k1");
    state_p = scalar("resonator.state", "p");
    state_u_previous = scalar("resonator.state", "u_previous");
    state_y_previous = scalar("resonator.state", "y_previous");
    if ($fscanf(fd, "%s", found) != 1 || found != "pattern")
      $fatal(1, "resonator.state: expected pattern");
    for (int i = 0; i < LEVELS; i++)
      if ($fscanf(fd, "%d", state_pattern[i]) != 1)
        $fatal(1, "resonator.state: pattern %0d missing", i);
    if ($fscanf(fd, "%s", found) != 1 || found != "error")
      $fatal(1, "resonator.state: expected error");
    for (int i = 0; i < LEVELS; i++)
      if ($fscanf(fd, "%d", state_error[i]) != 1)
        $fatal(1, "resonator.state: error %0d missing", i);
    state_overload = scalar("resonator.state", "overload");
    state_run = scalar("resonator.state", "run");
    if ($fscanf(fd, "%s", found) != 1 || found != "history")
      $fatal(1, "resonator.state: expected history");
    for (int i = 0; i < WINDOW; i++)
      if ($fscanf(fd, "%d", state_flag[i]) != 1)
        $fatal(1, "resonator.state: history %0d missing", i);
    if ($fscanf(fd, "%s", found) == 1)
      $fatal(1, "resonator.state: text after the last register");
    $fclose(fd);

    range_check("resonator.state", "k1", state_k1, -(1 << 27), (1 << 27) - 1);
    range_check("resonator.state", "p", state_p, -(1 << 20), (1 << 20) - 1);
    range_check("resonator.state", "u_previous", state_u_previous, -(1 << 20), (1 << 20) - 1);
    range_check("resonator.state", "y_previous", state_y_previous, -8, 8);
    for (int i = 0; i < LEVELS; i++) begin
      range_check("resonator.state", "pattern", state_pattern[i], 0, 2047);
      range_check("resonator.state", "error", state_error[i], -2048, 2048);
      state_patterns[i] = state_pattern[i];
      state_errors[i] = state_error[i];
    end
    range_check("resonator.state", "overload", state_overload, 0, 1);
    range_check("resonator.state", "run", state_run, 0, 15);
    for (int i = 0; i < WINDOW; i++) begin
      range_check("resonator.state", "history", state_flag[i], 0, 1);
      state_history[i] = state_flag[i];
    end
  end

  // STATE LOAD
  // The state is that of the registers just after the model's last edge; the first rising
  // clock edge after rst_n rises is the model's next edge. The arrays are loaded whole,
  // because an indexed hierarchical store hangs Icarus under d_cosim.
  always @(posedge rst_n) begin
    dut.notch.a1_r = state_a1;
    dut.notch.a2_r = state_a2;
    dut.notch.b0_r = state_b0;
    dut.notch.b1_r = state_b1;
    dut.notch.b2_r = state_b2;
    dut.notch.k1_r = state_k1;
    dut.notch.p_r = state_p;
    dut.notch.u_previous_r = state_u_previous;
    dut.notch.dout = state_y_previous;
    dut.notch.pattern_r = state_patterns;
    dut.notch.error_r = state_errors;
    dut.monitor.overload = state_overload;
    dut.monitor.run_r = state_run;
    dut.monitor.history_r = state_history;
  end

endmodule
