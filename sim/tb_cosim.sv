`timescale 1ns/1ps
// Checks that the co-simulation wrapper resumes the loop model's settled run edge for edge.
module tb_cosim;

  localparam realtime PERIOD = 15.625;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [15:0] therm;
  logic [0:15] therm_port;
  logic [0:10] cand_port [17];
  logic [186:0] cand;
  logic [0:4] dout_port;
  logic [4:0] dout;

  resonator_cosim wrapper (
    .clk, .rst_n, .therm(therm_port),
    .cand_0(cand_port[0]), .cand_1(cand_port[1]), .cand_2(cand_port[2]),
    .cand_3(cand_port[3]), .cand_4(cand_port[4]), .cand_5(cand_port[5]),
    .cand_6(cand_port[6]), .cand_7(cand_port[7]), .cand_8(cand_port[8]),
    .cand_9(cand_port[9]), .cand_10(cand_port[10]), .cand_11(cand_port[11]),
    .cand_12(cand_port[12]), .cand_13(cand_port[13]), .cand_14(cand_port[14]),
    .cand_15(cand_port[15]), .cand_16(cand_port[16]), .dout(dout_port)
  );

  // index-wise, as the netlist's bridges connect them
  always_comb begin
    for (int j = 0; j < 16; j++) therm_port[j] = therm[j];
    for (int i = 0; i < 17; i++)
      for (int j = 0; j < 11; j++) cand[11 * i + j] = cand_port[i][j];
    for (int j = 0; j < 5; j++) dout[j] = dout_port[j];
  end

  function automatic integer selected_code(input logic [186:0] bus, input logic [15:0] word);
    integer index, units;
    logic [10:0] pattern;
    index = $countones(word);
    pattern = bus[11 * index +: 11];
    units = $countones(pattern[6:0]);
    return 16 * units + pattern[10:7] - 64;
  endfunction

  function automatic logic [15:0] therm_of(input integer y);
    return (17'd1 << (y + 8)) - 17'd1;
  endfunction

  // MODEL CONTINUATION
  // model.txt: edge, y, cancel code and w from the last settled edge on
  integer fd, edge_index, y, code, edges, mismatches;
  real w, first_edge;
  string heading;

  task automatic read_edge(output integer found);
    found = $fscanf(fd, "%d %d %d %f", edge_index, y, code, w);
  endtask

  initial begin
    integer found;
    if (!$value$plusargs("first_edge=%f", first_edge)) first_edge = PERIOD / 2;
    fd = $fopen("model.txt", "r");
    if (fd == 0) $fatal(1, "model.txt missing");
    repeat (4) if ($fscanf(fd, "%s", heading) != 1) $fatal(1, "model.txt: no heading");

    edges = 0;
    mismatches = 0;
    read_edge(found);
    if (found != 4) $fatal(1, "model.txt: no settled edge");
    therm = therm_of(y);
    #(first_edge / 4) rst_n = 1'b1;
    #1;
    if (selected_code(cand, therm) !== code) mismatches = mismatches + 1;

    // clock from the first edge on, decisions taken from the model
    #(first_edge - first_edge / 4 - 1);
    forever begin
      clk = 1'b1;
      #0.8;
      if ($signed(dout) !== y) mismatches = mismatches + 1;
      read_edge(found);
      if (found == -1 || (found == 0 && $feof(fd))) break;
      if (found != 4) $fatal(1, "model.txt: malformed after %0d edges", edges);
      therm = therm_of(y);
      #0.2;
      if (selected_code(cand, therm) !== code) begin
        mismatches = mismatches + 1;
        if (mismatches < 10)
          $display("edge %0d: code %0d, model %0d", edge_index, selected_code(cand, therm), code);
      end
      edges = edges + 1;
      #(PERIOD / 2 - 1) clk = 1'b0;
      #(PERIOD / 2);
    end

    if (edges < 100) $fatal(1, "model.txt holds only %0d edges", edges);
    $display("edges = %0d", edges);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
