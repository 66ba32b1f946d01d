// Logic of the ADC: the notch resonator and its overload monitor.
module dacnotch_logic (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               notch_en,
  input  logic signed [13:0] a1, a2, b0, b1, b2,
  input  logic        [15:0] therm,
  output logic       [186:0] cand,
  output logic signed  [4:0] dout,
  output logic               overload
);

  logic clear;

  overload_monitor monitor (.clk, .rst_n, .therm, .overload, .clear);

  resonator notch (
    .clk, .rst_n, .notch_en, .clear, .a1, .a2, .b0, .b1, .b2, .therm, .cand, .dout
  );

endmodule
