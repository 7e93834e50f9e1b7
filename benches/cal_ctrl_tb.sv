`timescale 1ns / 1ps

module cal_ctrl_tb;

  // PLANNED CYCLES
  // Clock edges counted from the rst_n release, which comes between edges. The first two edges fill
  // the reset synchroniser, then WAIT 8 (KICK for 6), ARM 2, five bits of 4 and CLOSE 2.
  localparam int KICK_FALL    = 8;
  localparam int CAL_RISE     = 10;
  localparam int SEARCH_START = 12;
  localparam int FIRST_DECIDE = 16;
  localparam int CAL_FALL     = 32;
  localparam int READY_RISE   = 34;
  localparam int HOLD_CYCLES  = 16;  // watched after READY
  localparam int RESET_CYCLES = 3;

  localparam logic [4:0] TRIM_RESET = 5'd16;
  localparam logic [2:0] WAIT = 3'd0, ARM = 3'd1, SEARCH = 3'd2, CLOSE = 3'd3, DONE = 3'd4;
  localparam int REPORT_LIMIT = 20;  // mismatch lines printed

  localparam real HALF_PERIOD_NS = 1.0e9 / 32768.0 / 2.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dig;
  logic [4:0] trim;
  logic       cal;
  logic       dig_en;
  logic       kick;
  logic       ready;
  logic [2:0] state;

  int raw_uv = 0;
  int step_uv = 800;
  int failures = 0;
  int reported = 0;
  int cases = 0;

  always #(HALF_PERIOD_NS) clk = ~clk;

  cal_ctrl dut (.*);

  assign state = dut.state;

  // COMPARATOR
  // High when raw - (trim - 16) * step + step / 2 > 0, doubled to stay in whole microvolts.
  // The digitizer holds DIG low while it is off.
  assign dig = dig_en && (2 * raw_uv - 2 * (int'(trim) - int'(TRIM_RESET)) * step_uv + step_uv > 0);

  function automatic logic [2:0] planned_state(input int cycle);
    if (cycle < CAL_RISE) return WAIT;
    if (cycle < SEARCH_START) return ARM;
    if (cycle < CAL_FALL) return SEARCH;
    if (cycle < READY_RISE) return CLOSE;
    return DONE;
  endfunction

  task automatic note(input int number, input string what, input int cycle);
    failures++;
    if (reported < REPORT_LIMIT)
      $display("case %0d (%0d uV, step %0d uV): %s wrong, first at cycle %0d", number, raw_uv, step_uv, what, cycle);
    reported++;
  endtask

  // ONE CALIBRATION
  task automatic run_case(input int number, input int best);
    int first_trim = -1, first_state = -1, first_kick = -1;
    int first_cal = -1, first_dig_en = -1, first_ready = -1, first_hold = -1;
    logic [8:0] held;
    logic [4:0] wrong_trim;
    logic       trim_right;

    @(negedge clk);
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(negedge clk);

    if (trim !== TRIM_RESET) begin
      first_trim = 0;
      wrong_trim = trim;
    end
    if (state !== WAIT) first_state = 0;
    if (kick !== 1'b1) first_kick = 0;
    if (cal !== 1'b0) first_cal = 0;
    if (dig_en !== 1'b0) first_dig_en = 0;
    if (ready !== 1'b0) first_ready = 0;

    rst_n = 1'b1;
    for (int cycle = 1; cycle <= READY_RISE + HOLD_CYCLES; cycle++) begin
      @(negedge clk);
      trim_right = cycle < FIRST_DECIDE ? trim === TRIM_RESET : cycle < CAL_FALL || trim === 5'(best);
      if (first_trim < 0 && !trim_right) begin
        first_trim = cycle;
        wrong_trim = trim;
      end
      if (first_state < 0 && state !== planned_state(cycle)) first_state = cycle;
      if (first_kick < 0 && kick !== (cycle < KICK_FALL)) first_kick = cycle;
      if (first_cal < 0 && cal !== (cycle >= CAL_RISE && cycle < CAL_FALL)) first_cal = cycle;
      if (first_dig_en < 0 && dig_en !== (cycle >= CAL_RISE && cycle < CAL_FALL)) first_dig_en = cycle;
      if (first_ready < 0 && ready !== (cycle >= READY_RISE)) first_ready = cycle;
      if (cycle == READY_RISE) held = {trim, cal, dig_en, kick, ready};
      if (first_hold < 0 && cycle > READY_RISE && {trim, cal, dig_en, kick, ready} !== held) first_hold = cycle;
    end

    if (first_trim >= 0) note(number, $sformatf("trim (%0d, final %0d expected)", wrong_trim, best), first_trim);
    if (first_state >= 0) note(number, "state order", first_state);
    if (first_kick >= 0) note(number, "kick", first_kick);
    if (first_cal >= 0) note(number, "cal", first_cal);
    if (first_dig_en >= 0) note(number, "dig_en", first_dig_en);
    if (first_ready >= 0) note(number, "ready", first_ready);
    if (first_hold >= 0) note(number, "hold after DONE", first_hold);
  endtask

  // TABLE
  initial begin
    string path;
    string line;
    int table_file;
    int raw, step, best;

    if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=FILE given");
    table_file = $fopen(path, "r");
    if (table_file == 0) $fatal(1, "cannot open %s", path);

    while ($fgets(line, table_file) > 0) begin
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%d %d %d", raw, step, best) != 3) $fatal(1, "unreadable table line: %s", line);
      raw_uv = raw;
      step_uv = step;
      cases++;
      run_case(cases, best);
    end
    $fclose(table_file);

    if (cases == 0) $fatal(1, "no cases in %s", path);
    $display("cases: %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
