`timescale 1ns / 1ps

module cal_ctrl_tb;

  // PLANNED CYCLES
  // Clock edges counted from the rst_n or pd release, which comes between edges. The first two edges
  // fill the synchroniser, then WAIT 8 (KICK for 6), ARM 2, five bits of 4 and CLOSE 2. A wake with a
  // kept trim spends the ARM and SEARCH cycles in SETTLE instead.
  localparam int KICK_FALL    = 8;
  localparam int CAL_RISE     = 10;
  localparam int SEARCH_START = 12;
  localparam int FIRST_DECIDE = 16;
  localparam int LAST_STROBE  = 31;  // the last decision is registered, the search ends on the next edge
  localparam int CAL_FALL     = 32;
  localparam int READY_RISE   = 34;
  localparam int HOLD_CYCLES  = 16;  // watched after READY
  localparam int FULL         = READY_RISE + HOLD_CYCLES;
  localparam int RESET_CYCLES = 3;
  localparam int PD_CYCLES    = 10;  // length of each PD

  localparam logic [4:0] TRIM_RESET = 5'd16;
  localparam logic [2:0] WAIT = 3'd0, ARM = 3'd1, SEARCH = 3'd2, CLOSE = 3'd3, DONE = 3'd4, SETTLE = 3'd5;
  localparam int REPORT_LIMIT = 20;  // mismatch lines printed

  localparam real HALF_PERIOD_NS = 1.0e9 / 32768.0 / 2.0;
  localparam real PERIOD_NS = 2.0 * HALF_PERIOD_NS;

  typedef enum {
    STARTUP,  // from rst_n, or a wake before any search has ended
    KEPT      // a wake with the trim of an earlier search
  } plan_t;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'b0;
  logic       dig;
  logic       pd = 1'b0;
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
  int wakes = 0;
  int number = 0;  // table row under way
  int cycle_now = 0;  // last cycle sampled since a release
  logic search_ended = 1'b0;  // cal must not rise again until rst_n

  // The clock stays low while stopped and keeps its grid, so a restart begins with a rising edge.
  always #(HALF_PERIOD_NS) clk = clock_on ? ~clk : 1'b0;

  cal_ctrl dut (.*);

  assign state = dut.state;

  // COMPARATOR
  // High when raw - (trim - 16) * step + step / 2 > 0, doubled to stay in whole microvolts.
  // The digitizer holds DIG low while it is off.
  assign dig = dig_en && (2 * raw_uv - 2 * (int'(trim) - int'(TRIM_RESET)) * step_uv + step_uv > 0);

  task automatic note(input string what, input int cycle);
    failures++;
    if (reported < REPORT_LIMIT)
      $display("case %0d (%0d uV, step %0d uV): %s wrong, first at cycle %0d", number, raw_uv, step_uv, what, cycle);
    reported++;
  endtask

  // EDGE MONITORS
  // Caught between the sampling points too: READY rising in PD, CAL rising after a search has ended.
  always @(posedge ready) if (pd !== 1'b0) note("READY rising in PD", cycle_now);
  always @(posedge cal) if (search_ended) note("CAL rising after the search", cycle_now);

  function automatic logic [2:0] planned_state(input plan_t plan, input int cycle);
    if (cycle < CAL_RISE) return WAIT;
    if (cycle < CAL_FALL) begin
      if (plan == KEPT) return SETTLE;
      return cycle < SEARCH_START ? ARM : SEARCH;
    end
    if (cycle < READY_RISE) return CLOSE;
    return DONE;
  endfunction

  // ONE SEQUENCE
  // Runs from a release to its cycle LAST, and returns just after that cycle's falling edge. The
  // trim must stay at PRIOR until ARM starts a search.
  task automatic follow(input string where, input plan_t plan, input int best, input logic [4:0] prior,
                        input int last);
    int first_trim = -1, first_state = -1, first_kick = -1;
    int first_cal = -1, first_dig_en = -1, first_ready = -1, first_hold = -1;
    logic [8:0] held;
    logic [4:0] wrong_trim;
    logic       trim_right;
    logic       searching;

    if (plan == KEPT) search_ended = 1'b1;
    for (int cycle = 1; cycle <= last; cycle++) begin
      @(negedge clk);
      cycle_now = cycle;
      searching = plan == STARTUP && cycle >= CAL_RISE && cycle < CAL_FALL;
      if (plan == KEPT) trim_right = trim === 5'(best);
      else if (cycle < CAL_RISE) trim_right = trim === prior;
      else if (cycle < FIRST_DECIDE) trim_right = trim === TRIM_RESET;
      else trim_right = cycle < CAL_FALL || trim === 5'(best);
      if (first_trim < 0 && !trim_right) begin
        first_trim = cycle;
        wrong_trim = trim;
      end
      if (first_state < 0 && state !== planned_state(plan, cycle)) first_state = cycle;
      if (first_kick < 0 && kick !== (cycle < KICK_FALL)) first_kick = cycle;
      if (first_cal < 0 && cal !== searching) first_cal = cycle;
      if (first_dig_en < 0 && dig_en !== searching) first_dig_en = cycle;
      if (first_ready < 0 && ready !== (cycle >= READY_RISE)) first_ready = cycle;
      if (cycle == READY_RISE) held = {trim, cal, dig_en, kick, ready};
      if (first_hold < 0 && cycle > READY_RISE && {trim, cal, dig_en, kick, ready} !== held) first_hold = cycle;
      if (cycle == CAL_FALL) search_ended = 1'b1;
    end

    if (first_trim >= 0) note($sformatf("%s: trim (%0d, final %0d expected)", where, wrong_trim, best), first_trim);
    if (first_state >= 0) note($sformatf("%s: state order", where), first_state);
    if (first_kick >= 0) note($sformatf("%s: kick", where), first_kick);
    if (first_cal >= 0) note($sformatf("%s: cal", where), first_cal);
    if (first_dig_en >= 0) note($sformatf("%s: dig_en", where), first_dig_en);
    if (first_ready >= 0) note($sformatf("%s: ready", where), first_ready);
    if (first_hold >= 0) note($sformatf("%s: hold after DONE", where), first_hold);
  endtask

  task automatic start(input string where, input int best, input int last);
    @(negedge clk);
    rst_n = 1'b0;
    search_ended = 1'b0;
    cycle_now = 0;
    repeat (RESET_CYCLES) @(negedge clk);
    if ({trim, cal, dig_en, kick, ready} !== {TRIM_RESET, 4'b0010} || state !== WAIT)
      note($sformatf("%s: reset values", where), 0);
    rst_n = 1'b1;
    follow(where, STARTUP, best, TRIM_RESET, last);
  endtask

  // POWER-DOWN
  // Entered just after a falling edge. PD rises a quarter period later, and the outputs are read
  // 1 ns after it, long before any clock edge. Three ways round, taken in turn: the clock stopped
  // all through PD; stopped, then restarted before PD falls; running all through PD.
  task automatic power_down(input string where, input logic kept);
    logic [4:0] prior;
    int         mode;

    prior = trim;
    cycle_now = 0;
    mode = wakes % 3;
    wakes++;
    if (mode != 2) clock_on = 1'b0;

    #(HALF_PERIOD_NS / 2);
    pd = 1'b1;
    #1;
    check_down($sformatf("%s: outputs at PD", where), prior, 1'b1);

    case (mode)
      0: begin
        #(PD_CYCLES * PERIOD_NS);
        check_down($sformatf("%s: outputs in PD", where), prior, kept);
        pd = 1'b0;
        #(PD_CYCLES * PERIOD_NS);
        check_down($sformatf("%s: outputs after PD fell with no clock", where), prior, kept);
        clock_on = 1'b1;
      end
      1: begin
        #(PD_CYCLES * PERIOD_NS);
        check_down($sformatf("%s: outputs in PD", where), prior, kept);
        clock_on = 1'b1;
        repeat (3) begin
          @(negedge clk);
          check_down($sformatf("%s: outputs in PD", where), prior, kept);
        end
        #(HALF_PERIOD_NS / 2);
        pd = 1'b0;
      end
      default: begin
        repeat (PD_CYCLES) begin
          @(negedge clk);
          check_down($sformatf("%s: outputs in PD", where), prior, kept);
        end
        #(HALF_PERIOD_NS / 2);
        pd = 1'b0;
      end
    endcase
  endtask

  // A kept trim must not move in PD. Without one, it must be known.
  task automatic check_down(input string what, input logic [4:0] prior, input logic kept);
    if ({cal, dig_en, kick, ready} !== 4'b0010 || state !== WAIT) note(what, 0);
    if (kept ? trim !== prior : $isunknown(trim)) note($sformatf("%s (trim %0d)", what, trim), 0);
  endtask

  // ONE TABLE ROW
  task automatic run_case(input int raw, input int best);
    // Start-up, then PD in DONE, and in the wake's WAIT, SETTLE and CLOSE
    start("start-up", best, FULL);
    power_down("PD in DONE", 1'b1);
    follow("wake from DONE", KEPT, best, 5'(best), 5);
    power_down("PD in WAIT after a search", 1'b1);
    follow("wake from WAIT", KEPT, best, 5'(best), 20);
    power_down("PD in SETTLE", 1'b1);
    follow("wake from SETTLE", KEPT, best, 5'(best), 33);
    power_down("PD in CLOSE after SETTLE", 1'b1);
    follow("wake from CLOSE after SETTLE", KEPT, best, 5'(best), FULL);

    // PD before the first search has ended, each wake cut short by the next PD. The cut searches
    // see the opposite offset, so a decision left over from one of them shows in the final trim.
    raw_uv = -raw;
    start("start-up", best, 30);
    power_down("PD in SEARCH bit 0", 1'b0);
    follow("wake from SEARCH bit 0", STARTUP, best, trim, 22);
    power_down("PD in SEARCH bit 2", 1'b0);
    follow("wake from SEARCH bit 2", STARTUP, best, trim, 14);
    power_down("PD in SEARCH bit 4", 1'b0);
    follow("wake from SEARCH bit 4", STARTUP, best, trim, 11);
    power_down("PD in ARM", 1'b0);
    follow("wake from ARM", STARTUP, best, trim, 5);
    power_down("PD in WAIT", 1'b0);
    follow("wake from WAIT", STARTUP, best, trim, 1);
    power_down("PD in the synchroniser", 1'b0);
    raw_uv = raw;
    follow("wake from the synchroniser", STARTUP, best, trim, FULL);
    power_down("PD in DONE after a woken search", 1'b1);
    follow("wake after a woken search", KEPT, best, 5'(best), FULL);

    // PD as the search ends: on its last strobe, and in CLOSE
    start("start-up", best, LAST_STROBE);
    power_down("PD on the last strobe", 1'b0);
    follow("wake from the last strobe", KEPT, best, 5'(best), FULL);
    start("start-up", best, 33);
    power_down("PD in CLOSE", 1'b1);
    follow("wake from CLOSE", KEPT, best, 5'(best), FULL);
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
      number = cases;
      run_case(raw, best);
    end
    $fclose(table_file);

    if (cases == 0) $fatal(1, "no cases in %s", path);
    $display("cases: %0d", cases);
    $display("wakes: %0d", wakes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
