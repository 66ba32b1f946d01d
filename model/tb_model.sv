`timescale 1ps/100fs
// Clock and reset for the loop model, writing one line of codes a cycle.
module tb_model;

  localparam realtime PERIOD = 15625;      // 64 MHz

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic signed [4:0] y;
  logic signed [6:0] cancel_code;
  real w_edge;

  always #(PERIOD / 2) clk = ~clk;

  dacnotch_model loop (.clk, .rst_n, .y, .cancel_code, .w_edge);

  // RUN
  // The first rising edge resets the logic; the next is the model's edge 0. Each line is
  // written at the following edge, when the period's values are stable.
  initial begin
    int cycles, fd;
    string file;
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "no +cycles=N given");
    if (!$value$plusargs("codes=%s", file)) $fatal(1, "no +codes=FILE given");
    fd = $fopen(file, "w");
    if (fd == 0) $fatal(1, "cannot write %s", file);
    $fdisplay(fd, "y cancel_code w");

    @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    @(posedge clk);
    repeat (cycles) begin
      @(posedge clk);
      $fdisplay(fd, "%0d %0d %.17g", y, cancel_code, w_edge);
    end
    $fclose(fd);
    $finish;
  end

endmodule
