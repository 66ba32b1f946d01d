`timescale 1ns/1ps
// Self-checking testbench of the logic against vectors from the bit-true model.
module tb_resonator;

  localparam realtime PERIOD = 15.625;
  localparam realtime SETTLE = 1.0;   // therm follows the comparators about 1 ns after the edge

  logic clk = 1'b0;
  logic rst_n, notch_en;
  logic signed [13:0] a1, a2, b0, b1, b2;
  logic [15:0] therm;
  logic [186:0] cand;
  logic signed [4:0] dout;
  logic overload;
  logic clear_at_edge;

  dacnotch_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // the clear acts at the edge, so it is taken just before the registers move
  always @(posedge clk) clear_at_edge <= dut.clear;

  // VECTORS
  // one line a cycle, hex: rst_n notch_en a1 a2 b0 b1 b2 therm, then dout, cand and overload after
  // the next edge, and whether that edge cleared the resonator
  logic [0:0] next_rst_n, next_notch_en;
  logic [13:0] next_a1, next_a2, next_b0, next_b1, next_b2;
  logic [15:0] next_therm;
  logic [4:0] expected_dout;
  logic [186:0] expected_cand;
  logic [0:0] expected_overload, expected_clear;

  string path;
  integer fd, fields, cycles, failures;

  function automatic integer read_line();
    return $fscanf(fd, "%h %h %h %h %h %h %h %h %h %h %h %h\n", next_rst_n, next_notch_en,
                   next_a1, next_a2, next_b0, next_b1, next_b2, next_therm,
                   expected_dout, expected_cand, expected_overload, expected_clear);
  endfunction

  initial begin
    if (!$value$plusargs("vectors=%s", path)) path = "vectors.txt";
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);

    cycles = 0;
    failures = 0;
    rst_n = 1'b0;
    {notch_en, a1, a2, b0, b1, b2, therm} = '0;

    forever begin
      fields = read_line();
      if (fields == -1 || (fields == 0 && $feof(fd))) break;
      if (fields != 12) $fatal(1, "%s: malformed line after cycle %0d", path, cycles);

      // inputs for the period before the edge
      #(SETTLE);
      rst_n = next_rst_n;
      notch_en = next_notch_en;
      a1 = next_a1;
      a2 = next_a2;
      b0 = next_b0;
      b1 = next_b1;
      b2 = next_b2;
      therm = next_therm;

      @(posedge clk);
      #(SETTLE / 2);
      if (dout !== expected_dout || cand !== expected_cand || overload !== expected_overload
          || clear_at_edge !== expected_clear) begin
        failures = failures + 1;
        if (failures <= 10)
          $display("cycle %0d: dout %h cand %h overload %b clear %b, expected %h %h %b %b", cycles,
                   dout, cand, overload, clear_at_edge, expected_dout, expected_cand,
                   expected_overload, expected_clear);
      end
      cycles = cycles + 1;
      @(negedge clk);
    end

    if (cycles == 0) $fatal(1, "%s holds no vectors", path);
    $display("cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
