`timescale 1ns/1ps
// Reset test: every logic output is known once reset is asserted, whatever the inputs.
module tb_reset;

  localparam realtime PERIOD = 15.625;

  logic clk = 1'b0;
  logic rst_n, notch_en;
  logic signed [13:0] a1, a2, b0, b1, b2;
  logic [15:0] therm;
  logic [186:0] cand;
  logic signed [4:0] dout;
  logic overload;

  integer unknown_outputs = 0;
  integer checks = 0;

  dacnotch_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check();
    checks = checks + 1;
    for (int j = 0; j < 187; j++)
      if (cand[j] !== 1'b0 && cand[j] !== 1'b1) unknown_outputs = unknown_outputs + 1;
    for (int j = 0; j < 5; j++)
      if (dout[j] !== 1'b0 && dout[j] !== 1'b1) unknown_outputs = unknown_outputs + 1;
    if (overload !== 1'b0 && overload !== 1'b1) unknown_outputs = unknown_outputs + 1;
  endtask

  task automatic unknown_inputs();
    notch_en = 1'bx;
    {a1, a2, b0, b1, b2} = 'x;
    therm = 'x;
  endtask

  initial begin
    // RESET FROM POWER-UP WITH EVERY INPUT UNKNOWN
    rst_n = 1'bx;
    unknown_inputs();
    #(3 * PERIOD);
    rst_n = 1'b0;
    #1;
    check();
    repeat (4) begin
      @(posedge clk);
      #1;
      check();
    end

    // RUN WITH KNOWN INPUTS, 12 MHZ SETTING
    notch_en = 1'b1;
    a1 = 14'sd3110;
    a2 = 14'sd3897;
    b0 = 14'sd2300;
    b1 = -14'sd1900;
    b2 = 14'sd600;
    therm = 16'h00ff;
    #1;
    rst_n = 1'b1;
    for (int n = 0; n < 64; n++) begin
      @(posedge clk);
      #1;
      therm = (17'd1 << ((n * 7) % 17)) - 17'd1;
      check();
    end

    // SATURATED RUN, OVERLOAD RAISED
    for (int n = 0; n < 24; n++) begin
      @(posedge clk);
      #1;
      therm = n[0] ? 16'hffff : 16'h0000;
      check();
    end

    // RESET AGAIN IN MID-RUN, INPUTS LOST
    @(negedge clk);
    unknown_inputs();
    rst_n = 1'b0;
    #1;
    check();
    repeat (4) begin
      @(posedge clk);
      #1;
      check();
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
