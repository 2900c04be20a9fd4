`timescale 1ns / 1ps

// Self-checking testbench of the sequencer, with a model of out against DAC code

module sequencer_tb;

  localparam real LSB_UA = 16.0;
  localparam real OUT_MID_MV = 650.0;
  localparam int  TRACE_MAX = 256;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        test_en = 1'b0;
  logic [15:0] settle = 16'd4;
  logic [9:0]  dv_mv = 10'd0;
  logic        q = 1'b0;
  logic        dac_en;
  logic [3:0]  code;
  logic        sel;
  logic        hold;
  logic [11:0] zt_ohm;
  logic        done;
  logic        fail;

  sequencer dut (.*);

  // Tester clock, 100 MHz, stopped low
  bit clock_on = 1'b0;

  always #5 clk = clock_on ? ~clk : 1'b0;

  task automatic stop_clock;
    @(negedge clk);
    clock_on = 1'b0;
  endtask

  // Model of out
  // out rises with code, because the DAC sinks from pd and five inverting
  // stages follow. offset_mv is how far out has moved since the tester read it.
  real zt_model = 1600.0;
  real offset_mv = 0.0;
  real vth_a_mv = OUT_MID_MV;
  real vth_b_mv = OUT_MID_MV;

  function automatic real out_mv(input int c);
    return OUT_MID_MV + offset_mv + zt_model * LSB_UA * 1.0e-3 * (c - 8);
  endfunction

  function automatic int lowest_above(input real vth);
    for (int c = 0; c < 16; c++)
      if (out_mv(c) > vth) return c;
    return 16;
  endfunction

  // Clocked comparator
  // It decides on the edge after code or sel changed, from the values held
  // before that edge, and its latch keeps q until the next edge.
  always @(posedge clk)
    if (test_en) q <= #0.3 (out_mv(code) > (sel ? vth_b_mv : vth_a_mv));

  // Tester thresholds, 7/15 and 8/15 of dv_mv about out at code 8
  task automatic set_thresholds(input int dv);
    dv_mv    = 10'(dv);
    vth_a_mv = OUT_MID_MV + dv * 7.0 / 15.0;
    vth_b_mv = OUT_MID_MV - dv * 8.0 / 15.0;
  endtask

  // Checks
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("  FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic tick;
    @(posedge clk);
    #1;
  endtask

  task automatic reset_dut;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) tick;
    @(negedge clk);
    rst_n = 1'b1;
    tick;
  endtask

  // One pass
  // The expected cause comes from the model, and a scenario that does not give
  // the cause it was written for counts as a failure of the bench itself.
  int last_estimate;

  task automatic run_pass(input string name, input real zt, input real offset,
                          input int dv, input int settle_clocks, input string cause);
    int    code_a;
    int    code_b;
    int    decisions;
    int    expected;
    int    clocks;
    int    length;
    int    runs;
    int    trace_code[TRACE_MAX];
    int    trace_sel[TRACE_MAX];
    int    run_code[TRACE_MAX];
    int    run_sel[TRACE_MAX];
    int    run_length[TRACE_MAX];
    bit    steady;
    real   exact;
    string found;

    $display("%s: Zt %0.1f ohm, offset %0.1f mV, dv_mv %0d, settle %0d",
             name, zt, offset, dv, settle_clocks);
    zt_model  = zt;
    offset_mv = offset;
    set_thresholds(dv);
    settle = 16'(settle_clocks);

    // Reference
    code_a    = lowest_above(vth_a_mv);
    code_b    = lowest_above(vth_b_mv);
    exact     = 0.0;
    expected  = 4095;
    decisions = 12;
    if (code_a == 0) begin
      found = "low";
      decisions = 1;
    end else if (code_a == 16) begin
      found = "high";
      decisions = 2;
    end else if (code_b == 0) begin
      found = "low";
      decisions = 7;
    end else if (code_b == 16) begin
      found = "high";
      decisions = 8;
    end else if (code_a <= code_b) begin
      found = "zero";
    end else begin
      exact    = 125.0 * dv / (2.0 * (code_a - code_b));
      expected = int'($floor(exact + 0.5));
      found    = expected > 4095 ? "overflow" : "none";
      if (expected > 4095) expected = 4095;
    end
    $display("  model: code_a %0d, code_b %0d, estimate %0.2f ohm, cause %s",
             code_a, code_b, exact, found);
    check(found == cause, $sformatf("scenario gives cause %s, written for %s", found, cause));

    // Start
    @(negedge clk);
    test_en = 1'b1;
    clocks = 0;
    while (!dac_en && clocks < 10) begin
      tick;
      clocks++;
    end
    check(clocks == 3, $sformatf("dac_en rose %0d clocks after test_en, expected 3", clocks));
    check(!done && !fail && zt_ohm == 12'd0, "results not cleared at the start of the pass");
    check(code == 4'd8 && !sel && !hold, "pass does not start at code 8 with vth_a and hold low");

    // Settle count
    clocks = 0;
    steady = 1'b1;
    while (!hold && clocks < settle_clocks + 10) begin
      tick;
      clocks++;
      if (code != 4'd8 || !dac_en || sel) steady = 1'b0;
    end
    check(steady, "code, sel or dac_en moved during the settle count");
    check(clocks == (settle_clocks == 0 ? 1 : settle_clocks),
          $sformatf("hold rose %0d clocks after dac_en with settle %0d", clocks, settle_clocks));

    // Sweep, one trace entry a clock while hold is high
    length = 0;
    steady = 1'b1;
    while (!done && length < TRACE_MAX) begin
      trace_code[length] = code;
      trace_sel[length]  = sel;
      length++;
      tick;
      if (!done && (!hold || !dac_en)) steady = 1'b0;
    end
    check(steady, "hold or dac_en dropped during the sweep");
    check(done === 1'b1, "done did not rise");
    check(!hold && !dac_en, "hold or dac_en still high with done");
    check(code == 4'd8, "code not back at mid-scale after the pass");

    // Decisions from the trace
    runs = 0;
    for (int i = 0; i < length; i++) begin
      if (runs > 0 && trace_code[i] == run_code[runs-1] && trace_sel[i] == run_sel[runs-1]) begin
        run_length[runs-1]++;
      end else begin
        run_code[runs]   = trace_code[i];
        run_sel[runs]    = trace_sel[i];
        run_length[runs] = 1;
        runs++;
      end
    end
    check(runs >= 2 && run_code[0] == 8 && run_length[0] == 1 && run_code[runs-1] == 8,
          "code does not leave mid-scale one clock after hold and return to it at the end");
    check(runs - 2 == decisions,
          $sformatf("%0d codes tried, expected %0d", runs - 2, decisions));
    for (int i = 1; i < runs - 1; i++) begin
      check(run_length[i] == 2,
            $sformatf("code %0d held %0d clocks, expected 2", run_code[i], run_length[i]));
      check(run_sel[i] == ((i > 6) ? 1 : 0),
            $sformatf("decision %0d on the wrong threshold", i));
      if (i == 1 || i == 7)
        check(run_code[i] == 0, $sformatf("decision %0d is not at code 0", i));
      if (i == 2 || i == 8)
        check(run_code[i] == 15, $sformatf("decision %0d is not at code 15", i));
    end

    // Result
    if (found == "none") begin
      check(!fail, "fail set on a valid pass");
      check(zt_ohm == 12'(expected),
            $sformatf("zt_ohm %0d, expected %0d (%0.2f ohm)", zt_ohm, expected, exact));
    end else begin
      check(fail === 1'b1, $sformatf("fail not set for cause %s", found));
      check(zt_ohm == 12'hfff, $sformatf("zt_ohm %0d not saturated for cause %s", zt_ohm, found));
    end
    last_estimate = zt_ohm;
    $display("  zt_ohm %0d, fail %0b, %0d clocks from hold to done", zt_ohm, fail, length);

    // No new pass while test_en stays high
    steady = 1'b1;
    repeat (20) begin
      tick;
      if (!done || hold || dac_en || zt_ohm != 12'(last_estimate)) steady = 1'b0;
    end
    check(steady, "sequencer left done with test_en still high");

    // Results kept after test_en falls
    @(negedge clk);
    test_en = 1'b0;
    #0.1;
    check(!hold && !dac_en, "hold or dac_en high after test_en fell");
    repeat (4) tick;
    check(done && zt_ohm == 12'(last_estimate), "results lost when test_en fell");
  endtask

  // Waits from test_en rising until hold has been high for a number of clocks
  task automatic start_and_sweep(input int zt, input int dv, input int clocks_in_sweep);
    int clocks;
    zt_model  = zt;
    offset_mv = 0.0;
    set_thresholds(dv);
    settle = 16'd6;
    @(negedge clk);
    test_en = 1'b1;
    clocks = 0;
    while (!hold && clocks < 50) begin
      tick;
      clocks++;
    end
    check(hold === 1'b1, "hold did not rise");
    repeat (clocks_in_sweep) tick;
  endtask

  task automatic expect_idle_outputs(input string when);
    check(hold === 1'b0 && dac_en === 1'b0, $sformatf("hold or dac_en not low %s", when));
  endtask

  initial begin
    // Power-up without reset
    $display("power-up without reset");
    #2;
    expect_idle_outputs("at power-up with test_en low");
    force dut.hold_q = 1'b1;
    force dut.dac_q = 1'b1;
    force dut.enable_sync = 2'b11;
    #1;
    release dut.hold_q;
    release dut.dac_q;
    release dut.enable_sync;
    #1;
    check(dut.hold_q === 1'b1 && dut.dac_q === 1'b1, "could not set hold_q and dac_q at power-up");
    expect_idle_outputs("with hold_q, dac_q and the synchronizer powered up set");
    clock_on = 1'b1;
    repeat (8) begin
      tick;
      expect_idle_outputs("with the clock running and test_en low before any reset");
    end
    run_pass("pass with no reset since power-up", 1600.0, 0.0, 307, 4, "none");

    reset_dut;

    // Normal passes, with settle counts spread over the range
    run_pass("Zt 1000, N 8", 1000.0, 0.0, 128, 0, "none");
    run_pass("Zt 1000, N 12", 1000.0, 0.0, 192, 1, "none");
    run_pass("Zt 1600, N 8", 1600.0, 0.0, 205, 2, "none");
    run_pass("Zt 1600, N 12", 1600.0, 0.0, 307, 3, "none");
    run_pass("Zt 2500, N 8", 2500.0, 0.0, 320, 37, "none");
    run_pass("Zt 2500, N 12", 2500.0, 0.0, 480, 1000, "none");
    run_pass("Zt 1600, N 12, out 20 mV high", 1600.0, 20.0, 307, 5, "none");
    run_pass("Zt 1600, out 30 mV low", 1600.0, -30.0, 307, 5, "none");
    run_pass("code difference of 1", 1600.0, 0.0, 30, 5, "none");
    run_pass("rounding half up", 1600.0, 0.0, 31, 5, "none");
    run_pass("estimate near full scale", 4062.5, 0.0, 917, 5, "none");
    run_pass("longest settle count", 1600.0, 0.0, 307, 65535, "none");

    // Fail causes
    run_pass("above vth_a at code 0", 1600.0, 400.0, 307, 5, "low");
    run_pass("above vth_b at code 0", 1600.0, 100.0, 307, 5, "low");
    run_pass("no flip by code 15", 1600.0, -300.0, 307, 5, "high");
    run_pass("zero code difference", 1600.0, 12.8, 5, 5, "zero");
    run_pass("overflow", 8000.0, 0.0, 1000, 5, "overflow");
    run_pass("overflow just past full scale", 4000.0, 0.0, 787, 5, "overflow");

    // Two passes, the second with dv_mv for N near 12 from the first estimate
    run_pass("first pass", 2000.0, 0.0, 256, 5, "none");
    run_pass("second pass", 2000.0, 0.0,
             int'($floor(12.0 * LSB_UA * 1.0e-3 * last_estimate + 0.5)), 5, "none");
    check(last_estimate > 1700 && last_estimate < 2300,
          $sformatf("second estimate %0d ohm far from the model's 2000 ohm", last_estimate));

    // test_en falling mid-sweep with the clock stopped
    $display("test_en falls mid-sweep with the clock stopped");
    start_and_sweep(1600, 307, 9);
    stop_clock;
    #3;
    check(hold && dac_en, "hold or dac_en low before test_en fell");
    test_en = 1'b0;
    #0.1;
    expect_idle_outputs("at once after test_en fell with the clock stopped");
    #200;
    expect_idle_outputs("200 ns after test_en fell with the clock stopped");
    test_en = 1'b1;
    #0.1;
    expect_idle_outputs("when test_en returned with the clock still stopped");
    check(!done, "done high after an aborted pass");
    #50;
    clock_on = 1'b1;
    tick;
    expect_idle_outputs("on the first clock after the restart");
    check(code == 4'd8 && !sel, "sequencer not back at code 8 and vth_a after the abort");
    @(negedge clk);
    test_en = 1'b0;
    repeat (4) tick;
    run_pass("pass after the abort", 1600.0, 0.0, 307, 5, "none");

    // test_en falling mid-sweep with the clock running
    $display("test_en falls mid-sweep with the clock running");
    start_and_sweep(1600, 307, 15);
    #2;
    test_en = 1'b0;
    #0.1;
    expect_idle_outputs("at once after test_en fell with the clock running");
    repeat (4) tick;
    expect_idle_outputs("4 clocks after test_en fell");
    check(!done && code == 4'd8 && !sel, "sequencer not idle after test_en fell");
    run_pass("pass after the second abort", 2500.0, 0.0, 480, 5, "none");

    // rst_n mid-sequence, clock running and then stopped
    $display("rst_n low mid-sweep with the clock running");
    start_and_sweep(1600, 307, 7);
    #2;
    rst_n = 1'b0;
    #0.1;
    expect_idle_outputs("at once after rst_n fell");
    check(!done && !fail && zt_ohm == 12'd0 && code == 4'd8 && !sel,
          "outputs not cleared at once by rst_n");
    repeat (3) tick;
    expect_idle_outputs("with rst_n held low");
    test_en = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) tick;
    expect_idle_outputs("after reset with test_en low");
    run_pass("pass after reset", 1600.0, 0.0, 307, 5, "none");

    $display("rst_n low mid-sweep with the clock stopped");
    start_and_sweep(1000, 192, 11);
    stop_clock;
    #3;
    rst_n = 1'b0;
    #0.1;
    expect_idle_outputs("at once after rst_n fell with the clock stopped");
    check(!done && !fail && code == 4'd8, "outputs not cleared by rst_n without a clock");
    #20;
    rst_n = 1'b1;
    #20;
    expect_idle_outputs("after rst_n rose with the clock stopped");

    // Leaving reset with test_en high starts a pass, as a rising test_en does
    clock_on = 1'b1;
    begin : restart
      int clocks;
      clocks = 0;
      while (!done && clocks < 200) begin
        tick;
        clocks++;
      end
      check(done && !fail && zt_ohm == 12'd1000,
            $sformatf("no valid pass after reset with test_en high (zt_ohm %0d, fail %0b)",
                      zt_ohm, fail));
    end
    @(negedge clk);
    test_en = 1'b0;
    repeat (4) tick;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Bound on the whole run, in clocks of simulated time
  initial begin
    #(10 * 200000);
    $display("bench did not finish within 200000 clocks");
    $fatal(1);
  end

endmodule
