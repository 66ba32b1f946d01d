// Notch resonator with look-ahead cancel-code candidates for the cancellation DAC.
module resonator (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               notch_en,
  input  logic               clear,       // zeroes the state at this edge
  input  logic signed [13:0] a1, a2, b0, b1, b2,
  input  logic        [15:0] therm,
  output logic       [186:0] cand,
  output logic signed  [4:0] dout
);

  localparam int LEVELS = 17;
  localparam logic [10:0] IDLE = 11'h00f;   // code 0, n = 64

  // WORD LENGTHS
  // coefficients: 14 bits, 12 fraction bits
  // k1 = b1 + a1*b0: 28 bits, 24 fraction bits, exact
  // accumulator: 40 bits, 24 fraction bits, exact
  // p and u_previous: 21 bits, 12 fraction bits, saturating at +/-256 codes
  // candidate value: 24 bits, 12 fraction bits
  // requantizer error: 13 bits, 12 fraction bits, clamped to +/-0.5 code

  // REGISTERS
  logic signed [13:0] a1_r, a2_r, b0_r, b1_r, b2_r;
  logic signed [27:0] k1_r;
  logic signed [20:0] p_r;
  logic signed [20:0] u_previous_r;
  logic [LEVELS-1:0][10:0] pattern_r;
  logic [LEVELS-1:0][12:0] error_r;

  assign cand = pattern_r;

  // DECISION
  logic [4:0] ones;
  logic signed [5:0] y;

  always_comb begin
    ones = '0;
    for (int j = 0; j < 16; j++) ones = ones + {4'd0, therm[j]};
  end

  assign y = $signed({1'b0, ones}) - 6'sd8;

  // RESONATOR
  // Every product starts from registers; y[n-1] only scales the registered k1.
  logic signed [39:0] term_k1, term_a1, term_b2, term_a2, accumulator, rounded;
  logic signed [27:0] k1_next;
  logic signed [20:0] p_next, u_next;
  logic signed [21:0] u_sum;

  assign term_k1 = k1_r * y;
  assign term_a1 = a1_r * p_r;
  assign term_b2 = (b2_r * dout) <<< 12;
  assign term_a2 = a2_r * u_previous_r;
  assign accumulator = term_k1 + term_a1 + term_b2 - term_a2;
  assign rounded = (accumulator + 40'sd2048) >>> 12;
  assign p_next = (rounded > 40'sd1048575) ? 21'sd1048575 :
                  (rounded < -40'sd1048576) ? -21'sd1048576 : rounded[20:0];

  assign u_sum = b0_r * y + p_r;
  assign u_next = (u_sum > 22'sd1048575) ? 21'sd1048575 :
                  (u_sum < -22'sd1048576) ? -21'sd1048576 : u_sum[20:0];

  assign k1_next = (28'(b1_r) <<< 12) + a1_r * b0_r;

  // CANDIDATES
  logic signed [12:0] error_selected;
  wire [LEVELS-1:0][10:0] pattern_next;
  wire [LEVELS-1:0][12:0] error_next;

  assign error_selected = error_r[ones];

  for (genvar i = 0; i < LEVELS; i++) begin : level
    localparam logic signed [5:0] VALUE = i - 8;

    logic signed [23:0] value, code_full, difference;
    logic signed [6:0] code;
    logic signed [12:0] error;
    logic [6:0] n;
    logic [7:0] units;

    assign value = b0_r * VALUE + p_next - error_selected;
    assign code_full = (value + 24'sd2048) >>> 12;
    assign code = (code_full > 24'sd63) ? 7'sd63 :
                  (code_full < -24'sd64) ? -7'sd64 : code_full[6:0];

    // error clamp keeps a saturated code from winding up the feedback
    assign difference = (24'(code) <<< 12) - value;
    assign error = (difference > 24'sd2048) ? 13'sd2048 :
                   (difference < -24'sd2048) ? -13'sd2048 : difference[12:0];

    assign n = {~code[6], code[5:0]};
    assign units = (8'd1 << n[6:4]) - 8'd1;
    assign pattern_next[i] = {n[3:0], units[6:0]};
    assign error_next[i] = error;
  end

  // UPDATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a1_r <= '0;
      a2_r <= '0;
      b0_r <= '0;
      b1_r <= '0;
      b2_r <= '0;
      k1_r <= '0;
      p_r <= '0;
      u_previous_r <= '0;
      dout <= '0;
      pattern_r <= {LEVELS{IDLE}};
      error_r <= '0;
    end else begin
      a1_r <= a1;
      a2_r <= a2;
      b0_r <= b0;
      b1_r <= b1;
      b2_r <= b2;
      k1_r <= k1_next;
      dout <= y[4:0];
      if (notch_en && !clear) begin
        p_r <= p_next;
        u_previous_r <= u_next;
        pattern_r <= pattern_next;
        error_r <= error_next;
      end else begin
        p_r <= '0;
        u_previous_r <= '0;
        pattern_r <= {LEVELS{IDLE}};
        error_r <= '0;
      end
    end
  end

endmodule
