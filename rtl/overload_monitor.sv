// Overload flag over a sliding window of decisions, and the clear of a saturated resonator.
module overload_monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] therm,
  output logic        overload,
  output logic        clear
);

  // Overload is raised above 8 decisions at +/-8 in the last 32. In the loop model a -3 dBFS
  // tone beside the blocker puts at most 4 in any 32, and the transistor tone run has 6 in 512,
  // while the blocker with the notch off or set elsewhere keeps 20 or more in every window.
  localparam int WINDOW = 32;
  localparam int LIMIT = 8;

  // The 16th decision in a row at +/-8 zeroes the resonator's state at its own edge, as notch_en
  // low would. In normal operation a +/-8 stands alone, and the loop model recovers from notch_en
  // rising with the blocker on within 13 cycles, so a saturated limit cycle ends within 29 cycles.
  localparam int CLEAR_RUN = 16;

  logic saturated;
  logic [WINDOW-1:0] history_r;                // bit 0 is the latest decision
  logic [WINDOW-1:0] history_next;
  logic [$clog2(CLEAR_RUN)-1:0] run_r;         // decisions in a row at +/-8 before this one
  logic [$clog2(WINDOW):0] count;

  assign saturated = &therm | ~|therm;
  assign clear = saturated && run_r == CLEAR_RUN - 1;
  assign history_next = {history_r[WINDOW-2:0], saturated};

  // WINDOW COUNT
  always_comb begin
    count = '0;
    for (int j = 0; j < WINDOW; j++) count = count + {{$clog2(WINDOW){1'b0}}, history_next[j]};
  end

  // UPDATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_r <= '0;
      run_r <= '0;
      overload <= 1'b0;
    end else begin
      history_r <= history_next;
      run_r <= (saturated && !clear) ? run_r + 1'b1 : '0;
      overload <= count > LIMIT;
    end
  end

endmodule
