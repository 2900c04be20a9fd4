`timescale 1ns / 1ps

// Reset test: no output of the sequencer may be X or Z once reset has been applied

module reset_tb;

  localparam int CASES = 8;
  localparam int WIDTH = 21;

  logic [CASES-1:0] clk = '0;
  logic             rst_n = 1'b1;
  logic [CASES-1:0] clock_on = '0;
  logic [WIDTH-1:0] outputs [CASES];
  int               unknowns = 0;

  always #5
    for (int i = 0; i < CASES; i++) clk[i] = clock_on[i] ? ~clk[i] : 1'b0;

  // One copy for each combination of test_en, q and a clock running during reset
  for (genvar i = 0; i < CASES; i++) begin : copy
    logic        dac_en;
    logic [3:0]  code;
    logic        sel;
    logic        hold;
    logic [11:0] zt_ohm;
    logic        done;
    logic        fail;

    sequencer dut (
        .clk(clk[i]),
        .rst_n(rst_n),
        .test_en(i[0] ? 1'b1 : 1'b0),
        .settle(16'd3),
        .dv_mv(10'd307),
        .q(i[1] ? 1'b1 : 1'b0),
        .dac_en(dac_en),
        .code(code),
        .sel(sel),
        .hold(hold),
        .zt_ohm(zt_ohm),
        .done(done),
        .fail(fail)
    );

    assign outputs[i] = {dac_en, code, sel, hold, zt_ohm, done, fail};
  end

  task automatic count_unknowns(input string when);
    for (int i = 0; i < CASES; i++) begin
      int bits;
      bits = 0;
      for (int b = 0; b < WIDTH; b++)
        if (outputs[i][b] !== 1'b0 && outputs[i][b] !== 1'b1) bits++;
      if (bits > 0)
        $display("  copy %0d (test_en %0d, q %0d, clock %0d): %0d unknown bits %s, outputs %b",
                 i, i % 2, (i / 2) % 2, i / 4, bits, when, outputs[i]);
      unknowns += bits;
    end
  endtask

  initial begin
    clock_on = 8'hf0;
    #12;
    rst_n = 1'b0;
    #0.1;
    count_unknowns("at once in reset");

    #40;
    count_unknowns("in reset");
    rst_n = 1'b1;
    #0.1;
    count_unknowns("after reset");

    #50;
    clock_on = '1;
    #100;
    count_unknowns("10 clocks after reset");
    #1000;
    count_unknowns("110 clocks after reset");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
