`timescale 1ns / 1ps

// Top for d_cosim, which wants one input and one output vector. Node lists in
// the deck run MSB first, so they follow the port order of the sequencer.
module sequencer_cosim (
    input  logic [29:0] in,
    output logic [20:0] out
);

  sequencer core (
      .clk    (in[29]),
      .rst_n  (in[28]),
      .test_en(in[27]),
      .settle (in[26:11]),
      .dv_mv  (in[10:1]),
      .q      (in[0]),
      .dac_en (out[20]),
      .code   (out[19:16]),
      .sel    (out[15]),
      .hold   (out[14]),
      .zt_ohm (out[13:2]),
      .done   (out[1]),
      .fail   (out[0])
  );

endmodule
