`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

  localparam int RESET_CYCLES = 3;
  localparam int RUN_CYCLES   = 40;  // past READY at cycle 34 from release
  localparam int SEEDS        = 8;

  localparam logic [4:0] TRIM_RESET = 5'd16;
  localparam logic [2:0] WAIT = 3'd0, ARM = 3'd1, SEARCH = 3'd2, CLOSE = 3'd3, DONE = 3'd4;

  localparam real HALF_PERIOD_NS = 1.0e9 / 32768.0 / 2.0;

  logic       clk = 1'b0;
  logic       rst_n;  // starts unknown, as do the design's registers
  logic       dig;
  logic [4:0] trim;
  logic       cal;
  logic       dig_en;
  logic       kick;
  logic       ready;

  int unknown_outputs = 0;
  logic [4:0] bad;  // trim, cal, dig_en, kick, ready of the scenario under way

  always #(HALF_PERIOD_NS) clk = ~clk;

  cal_ctrl dut (.*);

  // Comparator at 1.234 mV and a step of 0.8 mV, held low while the digitizer is off
  assign dig = dig_en && (2 * 1234 - 2 * (int'(trim) - int'(TRIM_RESET)) * 800 + 800 > 0);

  // CHECKS
  task automatic check_reset_values();
    bad |= {trim !== TRIM_RESET, cal !== 1'b0, dig_en !== 1'b0, kick !== 1'b1, ready !== 1'b0};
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
  task automatic assert_reset();
    #(HALF_PERIOD_NS / 2);
    rst_n = 1'b0;
    #1;
    check_reset_values();
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      check_reset_values();
    end
  endtask

  task automatic release_and_run(input string name);
    rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(negedge clk);
      check_known();
    end
    finish_scenario(name);
  endtask

  // RANDOM START
  // Icarus has no $deposit, so each register is forced to a random value and released 1 ns later. A
  // released variable keeps the forced value until the design next assigns it. The enum state is
  // forced bit by bit, which needs no cast and reaches the unused codes 5 to 7 too.
  // Force takes no automatic variables, so this task is static.
  task deposit(input int seed);
    int draw;
    int unused;
    logic [2:0] state_bits;

    // The first draw of $random hardly moves with a small seed, so it is dropped.
    draw = seed;
    unused = $random(draw);
    state_bits = 3'($random(draw));
    force dut.state[0] = state_bits[0];
    force dut.state[1] = state_bits[1];
    force dut.state[2] = state_bits[2];
    force dut.rst_pipe = 2'($random(draw));
    force dut.dig_pipe = 2'($random(draw));
    force dut.count = 5'($random(draw));
    force dut.bit_index = 3'($random(draw));
    force dut.result = 5'($random(draw));
    force dut.trim = 5'($random(draw));
    force dut.cal = 1'($random(draw));
    force dut.dig_en = 1'($random(draw));
    force dut.kick = 1'($random(draw));
    force dut.ready = 1'($random(draw));
    #1;
    release dut.state[0];
    release dut.state[1];
    release dut.state[2];
    release dut.rst_pipe;
    release dut.dig_pipe;
    release dut.count;
    release dut.bit_index;
    release dut.result;
    release dut.trim;
    release dut.cal;
    release dut.dig_en;
    release dut.kick;
    release dut.ready;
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

  initial begin
    bad = 5'b0;

    // ALL UNKNOWN
    repeat (2) @(negedge clk);
    assert_reset();
    release_and_run("unknown start");

    // RANDOM STARTS
    for (int seed = 1; seed <= SEEDS; seed++) begin
      @(negedge clk);
      deposit(seed);
      repeat (2) begin
        @(negedge clk);
        check_known();
      end
      assert_reset();
      release_and_run($sformatf("random start, seed %0d", seed));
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

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
