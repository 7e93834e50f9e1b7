`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

  localparam int RESET_CYCLES = 3;
  localparam int RUN_CYCLES   = 40;  // past READY at cycle 34 from release
  localparam int SEEDS        = 8;
  localparam int STOP_CYCLES  = 10;  // clock stopped

  localparam logic [4:0] TRIM_RESET = 5'd16;
  localparam logic [2:0] WAIT = 3'd0, ARM = 3'd1, SEARCH = 3'd2, CLOSE = 3'd3, DONE = 3'd4;

  localparam real HALF_PERIOD_NS = 1.0e9 / 32768.0 / 2.0;
  localparam real PERIOD_NS = 2.0 * HALF_PERIOD_NS;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n;  // starts unknown, as do pd and the design's registers
  logic       dig;
  logic       pd;
  logic [4:0] trim;
  logic       cal;
  logic       dig_en;
  logic       kick;
  logic       ready;

  int unknown_outputs = 0;
  logic [4:0] bad;  // trim, cal, dig_en, kick, ready of the scenario under way

  // The clock stays low while stopped and keeps its grid, so a restart begins with a rising edge.
  always #(HALF_PERIOD_NS) clk = clock_on ? ~clk : 1'b0;

  cal_ctrl dut (.*);

  // Comparator at 1.234 mV and a step of 0.8 mV, held low while the digitizer is off
  assign dig = dig_en && (2 * 1234 - 2 * (int'(trim) - int'(TRIM_RESET)) * 800 + 800 > 0);

  // CHECKS
  task automatic check_reset_values();
    bad |= {trim !== TRIM_RESET, cal !== 1'b0, dig_en !== 1'b0, kick !== 1'b1, ready !== 1'b0};
  endtask

  // PD leaves the trim alone, so only the others are checked.
  task automatic check_pd_values();
    bad |= {1'b0, cal !== 1'b0, dig_en !== 1'b0, kick !== 1'b1, ready !== 1'b0};
  endtask

  task automatic check_known();
    bad |= {$isunknown(trim), $isunknown(cal), $isunknown(dig_en), $isunknown(kick), $isunknown(ready)};
  endtask

  task automatic finish_scenario(input string name);
    if (bad != 5'b0) $display("%s: unknown or wrong outputs %b (trim, cal, dig_en, kick, ready)", name, bad);
    unknown_outputs += $countones(bad);
    bad = 5'b0;
  endtask

  // Reset is asserted a quarter cycle after a falling edge, away from both clock edges.
  // A random state, then two cycles from it with the outputs checked.
  task automatic deposit_and_run(input int seed);
    @(negedge clk);
    deposit(seed);
    repeat (2) begin
      @(negedge clk);
      check_known();
    end
  endtask

  task automatic assert_reset(input bit with_pd = 1'b0);
    #(HALF_PERIOD_NS / 2);
    rst_n = 1'b0;
    if (with_pd) pd = 1'b1;
    #1;
    check_reset_values();
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      check_reset_values();
    end
  endtask

  // PD likewise, with the outputs read 1 ns later and while the clock runs.
  task automatic assert_pd();
    #(HALF_PERIOD_NS / 2);
    pd = 1'b1;
    #1;
    check_pd_values();
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      check_pd_values();
    end
  endtask

  // READY must have risen by the end of the run, whichever release came last.
  task automatic run(input string name);
    repeat (RUN_CYCLES) begin
      @(negedge clk);
      check_known();
    end
    bad[0] |= ready !== 1'b1;
    finish_scenario(name);
  endtask

  task automatic release_and_run(input string name);
    rst_n = 1'b1;
    run(name);
  endtask

  // RANDOM AND UNKNOWN STARTS
  // Icarus has no $deposit, so each register is forced to a value and released 1 ns later. A
  // released variable keeps the forced value until the design next assigns it. The enum state is
  // forced bit by bit, which needs no cast and reaches the unused codes 6 and 7 too. Seed 0 forces
  // every register unknown instead. Force takes no automatic variables, so this task is static.
  task deposit(input int seed);
    int draw;
    int unused;
    logic [2:0] state_bits;
    logic [1:0] rst_bits, pd_bits, dig_bits;
    logic [4:0] count_bits, result_bits, trim_bits;
    logic [2:0] index_bits;
    logic [6:0] flag_bits;  // cal, dig_en, kick, ready, decide, valid and a spare

    if (seed == 0) begin
      {state_bits, rst_bits, pd_bits, dig_bits, count_bits, result_bits, trim_bits, index_bits, flag_bits} = 'x;
    end else begin
      // The first draw of $random hardly moves with a small seed, so it is dropped.
      draw = seed;
      unused = $random(draw);
      state_bits = 3'($random(draw));
      rst_bits = 2'($random(draw));
      pd_bits = 2'($random(draw));
      dig_bits = 2'($random(draw));
      count_bits = 5'($random(draw));
      index_bits = 3'($random(draw));
      result_bits = 5'($random(draw));
      trim_bits = 5'($random(draw));
      flag_bits = 7'($random(draw));
    end

    force dut.state[0] = state_bits[0];
    force dut.state[1] = state_bits[1];
    force dut.state[2] = state_bits[2];
    force dut.rst_pipe = rst_bits;
    force dut.pd_pipe = pd_bits;
    force dut.dig_pipe = dig_bits;
    force dut.count = count_bits;
    force dut.bit_index = index_bits;
    force dut.result = result_bits;
    force dut.trim = trim_bits;
    force dut.cal = flag_bits[0];
    force dut.dig_en = flag_bits[1];
    force dut.kick = flag_bits[2];
    force dut.ready = flag_bits[3];
    force dut.decide = flag_bits[4];
    force dut.valid = flag_bits[5];
    #1;
    release dut.state[0];
    release dut.state[1];
    release dut.state[2];
    release dut.rst_pipe;
    release dut.pd_pipe;
    release dut.dig_pipe;
    release dut.count;
    release dut.bit_index;
    release dut.result;
    release dut.trim;
    release dut.cal;
    release dut.dig_en;
    release dut.kick;
    release dut.ready;
    release dut.decide;
    release dut.valid;
  endtask

  // RESET IN A GIVEN STATE
  // Cycles are counted from the release, as in the logic bench.
  task automatic reset_in(input string name, input int cycle, input logic [2:0] state, input int bit_index);
    @(negedge clk);
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    repeat (cycle) begin
      @(negedge clk);
      check_known();
    end

    if (dut.state !== state || (state == SEARCH && dut.bit_index !== 3'(bit_index))) begin
      $display("%s: state %0d, bit %0d at cycle %0d, not the one planned", name, dut.state, dut.bit_index, cycle);
      unknown_outputs++;
    end
    assert_reset();
    release_and_run(name);
  endtask

  // PD AND RST_N TOGETHER
  // Both rise or fall in one time step, then are released together or either one first.
  task automatic reset_and_pd(input string name, input int rst_lead, input int pd_lead);
    @(negedge clk);
    assert_reset(1'b1);

    #(HALF_PERIOD_NS / 2);
    if (rst_lead > 0) begin
      rst_n = 1'b1;
      repeat (rst_lead) begin
        @(negedge clk);
        check_pd_values();
        check_known();
      end
    end else if (pd_lead > 0) begin
      pd = 1'b0;
      repeat (pd_lead) begin
        @(negedge clk);
        check_reset_values();
      end
    end
    rst_n = 1'b1;
    pd = 1'b0;
    run(name);
  endtask

  // CLOCK STOPPED
  // Entered just after a falling edge. The outputs must hold their PD values until the clock runs
  // again, whenever PD falls.
  task automatic stopped_clock(input string name, input logic with_reset);
    clock_on = 1'b0;
    #(HALF_PERIOD_NS / 2);
    pd = 1'b1;
    if (with_reset) rst_n = 1'b0;
    #1;
    if (with_reset) check_reset_values();
    else check_pd_values();
    #(STOP_CYCLES * PERIOD_NS);
    pd = 1'b0;
    if (with_reset) rst_n = 1'b1;
    #(STOP_CYCLES * PERIOD_NS);
    if (with_reset) check_reset_values();
    else check_pd_values();
    check_known();
    clock_on = 1'b1;
    run(name);
  endtask

  initial begin
    bad = 5'b0;

    // ALL UNKNOWN
    // rst_n alone must give known outputs while pd is still unknown.
    repeat (2) @(negedge clk);
    assert_reset();
    pd = 1'b0;
    release_and_run("unknown start");

    // PD alone must give known outputs but the trim, then rst_n joins it and is released first.
    @(negedge clk);
    deposit(0);
    rst_n = 1'bx;
    pd = 1'bx;
    assert_pd();
    assert_reset();
    rst_n = 1'b1;
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      check_pd_values();
      check_known();
    end
    #(HALF_PERIOD_NS / 2);
    pd = 1'b0;
    run("unknown start, PD first");

    // RANDOM STARTS
    // Each seed is cleared once by rst_n and once by PD alone, which keeps the random trim.
    for (int seed = 1; seed <= SEEDS; seed++) begin
      deposit_and_run(seed);
      assert_reset();
      release_and_run($sformatf("random start, seed %0d", seed));

      deposit_and_run(seed);
      assert_pd();
      check_known();
      #(HALF_PERIOD_NS / 2);
      pd = 1'b0;
      run($sformatf("random start, seed %0d, cleared by PD", seed));
    end

    // RESET AGAIN IN EVERY STATE
    reset_in("reset in the synchroniser", 1, WAIT, 4);
    reset_in("reset in WAIT", 5, WAIT, 4);
    reset_in("reset in ARM", 11, ARM, 4);
    reset_in("reset in SEARCH bit 4", 14, SEARCH, 4);
    reset_in("reset in SEARCH bit 2", 22, SEARCH, 2);
    reset_in("reset in SEARCH bit 0", 30, SEARCH, 0);
    reset_in("reset in CLOSE", 33, CLOSE, 0);
    reset_in("reset in DONE", 36, DONE, 0);

    // PD AND RST_N
    reset_and_pd("PD and reset released together", 0, 0);
    reset_and_pd("PD and reset, reset released first", 5, 0);
    reset_and_pd("PD and reset, PD released first", 0, 5);

    // PD RELEASED WITH THE CLOCK STOPPED
    @(negedge clk);
    stopped_clock("PD with the clock stopped", 1'b0);
    stopped_clock("PD and reset with the clock stopped", 1'b1);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
