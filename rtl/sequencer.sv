`timescale 1ns / 1ps

// Test-mode sequencer of the front end. A rising test_en turns the DAC on at
// mid-scale for the settle count, then hold is asserted and, for vth_a and then
// vth_b, codes 0 and 15 are tried before a four-step binary search finds the
// lowest code at which the comparator reads above the threshold. The estimate is
// zt_ohm = dv_mv x 62.5 / (code_a - code_b), rounded to the nearest ohm with
// halves up, after which hold is released, the DAC is turned off and done rises.

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_en,
    input  logic [15:0] settle,  // up to 655 us, time for the tester to set both thresholds
    input  logic [9:0]  dv_mv,
    input  logic        q,
    output logic        dac_en,
    output logic [3:0]  code,
    output logic        sel,
    output logic        hold,
    output logic [11:0] zt_ohm,
    output logic        done,
    output logic        fail
);

  localparam logic [3:0] MID = 4'd8;
  localparam logic [3:0] TOP = 4'd15;
  localparam logic [15:0] DIVIDE_STEPS = 16'd16;

  typedef enum logic [3:0] {
    IDLE,
    SETTLE,
    HOLD,
    LOW,
    HIGH,
    SEARCH,
    DIVIDE,
    REJECT,
    DONE
  } state_t;

  state_t      state;
  logic        ready;
  logic [3:0]  trial;
  logic [3:0]  below_a;
  logic [15:0] count;
  logic [16:0] quotient;
  logic [4:0]  remainder;
  logic [4:0]  divisor;
  logic        dac_q;
  logic        hold_q;

  // test_en synchronizer
  // A low test_en clears it at once, so even a short low pulse with the clock
  // stopped ends the pass. A rising test_en reaches the state machine two clocks later.
  logic       clear_n;
  logic [1:0] enable_sync;
  logic       armed;

  assign clear_n = rst_n & test_en;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};

  assign armed = enable_sync[1];

  // Analog controls
  // Gated by test_en so that they drop without a clock, and so that a flop that
  // powers up set can't hold the servo in normal mode. The armed term keeps them
  // low when test_en comes back before the clock has cleared hold_q and dac_q.
  assign dac_en = dac_q & armed & test_en;
  assign hold   = hold_q & armed & test_en;

  // Search decision and the dividend, 125 dv_mv written out as shifts because
  // a constant multiply came out about 150 cells larger
  logic [3:0]  kept;
  logic [3:0]  below;
  logic [3:0]  difference;
  logic [16:0] numerator;

  assign kept       = q ? (code & ~trial) : code;
  assign below      = {code[3:1], ~q};
  assign difference = below_a - below;
  assign numerator  = {dv_mv, 7'd0} - {dv_mv, 2'd0} + 17'(dv_mv) + 17'(difference);

  // Divider step
  logic [5:0]  partial;
  logic        take;
  logic [16:0] result;

  assign partial = {remainder, quotient[16]};
  assign take    = partial >= {1'b0, divisor};
  assign result  = {quotient[15:0], take};

  // State machine
  // A decision takes two clocks. The comparator decides on the edge after the
  // code changes and its latch holds q, which ready lets us sample one edge later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      ready     <= 1'b0;
      trial     <= 4'd0;
      below_a   <= 4'd0;
      count     <= 16'd0;
      quotient  <= 17'd0;
      remainder <= 5'd0;
      divisor   <= 5'd0;
      dac_q     <= 1'b0;
      hold_q    <= 1'b0;
      code      <= MID;
      sel       <= 1'b0;
      zt_ohm    <= 12'd0;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else if (!armed) begin
      state  <= IDLE;
      dac_q  <= 1'b0;
      hold_q <= 1'b0;
      code   <= MID;
      sel    <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          dac_q  <= 1'b1;
          code   <= MID;
          sel    <= 1'b0;
          count  <= settle;
          zt_ohm <= 12'd0;
          done   <= 1'b0;
          fail   <= 1'b0;
          state  <= SETTLE;
        end

        // Settle count, a count of 0 acting as 1
        SETTLE: begin
          if (count <= 16'd1) begin
            hold_q <= 1'b1;
            state  <= HOLD;
          end else begin
            count <= count - 16'd1;
          end
        end

        // The DAC leaves mid-scale one clock after hold, so the servo's switch
        // is already open when pd moves.
        HOLD: begin
          code  <= 4'd0;
          ready <= 1'b0;
          state <= LOW;
        end

        // Code 0, which must read below
        LOW: begin
          if (!ready) begin
            ready <= 1'b1;
          end else if (q) begin
            code  <= MID;
            state <= REJECT;
          end else begin
            code  <= TOP;
            ready <= 1'b0;
            state <= HIGH;
          end
        end

        // Code 15, which must read above
        HIGH: begin
          if (!ready) begin
            ready <= 1'b1;
          end else if (!q) begin
            code  <= MID;
            state <= REJECT;
          end else begin
            code  <= MID;
            trial <= 4'b1000;
            ready <= 1'b0;
            state <= SEARCH;
          end
        end

        // Binary search for the highest code that reads below. The lowest code
        // that reads above is one more, and the difference of the two results
        // is the same either way.
        SEARCH: begin
          if (!ready) begin
            ready <= 1'b1;
          end else begin
            ready <= 1'b0;
            if (!trial[0]) begin
              code  <= kept | (trial >> 1);
              trial <= trial >> 1;
            end else if (!sel) begin
              below_a <= below;
              sel     <= 1'b1;
              code    <= 4'd0;
              state   <= LOW;
            end else if (below_a <= below) begin  // no code difference
              code  <= MID;
              state <= REJECT;
            end else begin
              quotient  <= numerator;
              divisor   <= {difference, 1'b0};
              remainder <= 5'd0;
              count     <= DIVIDE_STEPS;
              code      <= MID;
              state     <= DIVIDE;
            end
          end
        end

        // (125 dv_mv + difference) / (2 difference), one quotient bit a clock
        DIVIDE: begin
          remainder <= take ? 5'(partial - {1'b0, divisor}) : partial[4:0];
          quotient  <= result;
          count     <= count - 16'd1;
          if (count == 16'd0) begin
            if (result[16:12] != 5'd0) begin
              zt_ohm <= 12'hfff;
              fail   <= 1'b1;
            end else begin
              zt_ohm <= result[11:0];
            end
            done   <= 1'b1;
            hold_q <= 1'b0;
            dac_q  <= 1'b0;
            state  <= DONE;
          end
        end

        REJECT: begin
          zt_ohm <= 12'hfff;
          fail   <= 1'b1;
          done   <= 1'b1;
          hold_q <= 1'b0;
          dac_q  <= 1'b0;
          state  <= DONE;
        end

        DONE: ;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
