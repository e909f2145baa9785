// Product controller trimming the cells of the loop model, checked clock by clock and at the end.
`timescale 1ns / 1fs
module calibration_model_tb;

  localparam int  CELLS    = 7;
  localparam int  BITS     = 7;
  localparam int  SETTLE   = 72;
  localparam int  EARLY    = 2;     // clocks that the cells turn on ahead of the interval
  localparam int  INTERVAL = 20;
  localparam int  MID      = 64;
  localparam real PERIOD   = 50.0;  // ns

  logic        clk = 1'b0, rst_n = 1'b0, cal_en = 1'b1;
  real         vin = 0.0;
  logic [6:0]  q;
  logic        sw_in, int_rst, cal, ret_swap, ret_dump, bias_fast, done;
  logic [7:0]  dump;
  logic [48:0] trim;

  calibration controller (
    .clk, .rst_n, .cal_en, .q_mid(q[3]), .sw_in, .int_rst, .cal, .ret_swap, .ret_dump,
    .bias_fast, .done, .dump, .trim
  );

  ctsd_loop loop (
    .clk, .vin, .sw_in, .int_rst, .cal, .ret_swap, .ret_dump, .dump, .trim, .q
  );

  always #(PERIOD / 2) clk = ~clk;

  int    failures = 0;
  int    clock = 0;     // falling edges since the release of rst_n
  string case_name;

  task automatic fail(string message);
    failures++;
    $display("FAIL %s: %s at clock %0d", case_name, message, clock);
  endtask

  function automatic int code_of(int k);
    return int'(trim[BITS * k +: BITS]);
  endfunction

  // BEST CODES
  // The bench writes every offset of the trim path as zero in the model's parameter file (op-amps,
  // comparators, equal return units), so the common offset is zero and the best code is the code
  // whose current lies nearest the reference cell's.
  real offset = 0.0;
  int  best [CELLS];
  bit  outside [CELLS];

  function automatic real distance(real a, real b);
    return a > b ? a - b : b - a;
  endfunction

  task automatic find_best_codes;
    real target;
    target = loop.cell_current(CELLS, 0) + offset;
    for (int k = 0; k < CELLS; k++) begin
      best[k] = 0;
      for (int c = 1; c < 128; c++)
        if (distance(loop.cell_current(k, c), target) < distance(loop.cell_current(k, best[k]), target))
          best[k] = c;
      outside[k] = target < loop.cell_current(k, 0) || target > loop.cell_current(k, 127);
    end
  endtask

  // SEQUENCE CHECKS
  // Every output is sampled on the falling edge, half a clock after the controller's edge.
  int settle_clocks = 0;
  int done_rises = 0;
  bit done_seen = 1'b0;
  bit last_done = 1'b0;
  int reset_run = 0;      // clocks in a row with the integrators reset and every cell dumped
  int window_clock = -1;  // clock inside the steering window, -1 outside
  int window_cell, window_bit, window_trial;
  int windows = 0;
  int expected [CELLS];   // each cell's code as its reads so far make it
  int active_cell = -1;   // cell of the latest window, whose code may move until the next cell starts
  logic [48:0] trim_at_done;

  function automatic int steered_cell;
    int count = 0, cell_index = -1;
    for (int k = 0; k < CELLS; k++)
      if (!dump[k]) begin
        count++;
        cell_index = k;
      end
    return count == 1 ? cell_index : (count == 0 ? -1 : -2);
  endfunction

  task automatic check_untouched_codes(int active);
    for (int k = 0; k < CELLS; k++)
      if (k != active && code_of(k) != expected[k])
        fail($sformatf("cell %0d code %0d, expected %0d", k, code_of(k), expected[k]));
  endtask

  task automatic start_window(int cell_index);
    int next_cell, next_bit;
    next_cell = windows / BITS;
    next_bit  = BITS - 1 - windows % BITS;
    windows++;
    window_clock = 0;
    window_cell  = cell_index;
    window_bit   = next_bit;
    if (cell_index != next_cell)
      fail($sformatf("cell %0d steered, expected cell %0d", cell_index, next_cell));
    if (reset_run < EARLY)
      fail($sformatf("%0d dumped reset clocks ahead of the window, expected %0d", reset_run, EARLY));
    active_cell = cell_index;
    if (next_bit == BITS - 1) expected[cell_index] = MID;
    window_trial = expected[cell_index] | (1 << next_bit);
    if (code_of(cell_index) != window_trial)
      fail($sformatf("cell %0d trial code %0d, expected %0d", cell_index, code_of(cell_index), window_trial));
  endtask

  task automatic check_window_clock;
    bit interval, swapped;
    interval = window_clock >= EARLY;
    swapped  = window_clock >= EARLY + INTERVAL / 4 && window_clock < EARLY + (3 * INTERVAL) / 4;
    if (int_rst !== !interval)
      fail($sformatf("int_rst %b at clock %0d of the window", int_rst, window_clock));
    if (ret_swap !== swapped)
      fail($sformatf("ret_swap %b at clock %0d of the window", ret_swap, window_clock));
    if (dump[CELLS] !== 1'b0 || ret_dump !== 1'b0)
      fail("reference or return dumped while a cell is steered");
    if (code_of(window_cell) != window_trial)
      fail($sformatf("cell %0d code moved inside its window", window_cell));
  endtask

  task automatic end_window;
    if (window_clock != EARLY + INTERVAL)
      fail($sformatf("window of %0d clocks, expected %0d", window_clock, EARLY + INTERVAL));
    window_clock = -1;

    // The comparator latched v2 on the edge that closed the window, so q[3] holds that decision
    // now and on the controller's read edge.
    expected[window_cell] = q[3] ? window_trial : window_trial & ~(1 << window_bit);
  endtask

  always @(negedge clk) if (rst_n) begin
    int cell_index;
    clock++;
    cell_index = steered_cell();

    // no output unknown
    if ($isunknown({sw_in, int_rst, cal, ret_swap, ret_dump, bias_fast, done, dump, trim}))
      fail("unknown output");

    // done rises once and stays
    if (done && !last_done) done_rises++;
    if (!done && last_done) fail("done fell");
    last_done = done;

    if (bias_fast) begin
      settle_clocks++;
      if (clock != settle_clocks) fail("filter bypass after the start-up");
    end
    if (bias_fast && (cal || sw_in || !int_rst || !ret_dump || dump !== 8'hFF || done))
      fail("settling modes wrong");

    if (done) begin
      if (!done_seen) trim_at_done = trim;
      done_seen = 1'b1;
      if (!sw_in || int_rst || cal || ret_swap || ret_dump || bias_fast || dump !== 8'h80)
        fail("conversion modes wrong");
      if (trim !== trim_at_done) fail("trim moved after done");
    end else if (!bias_fast) begin
      if (!cal_en) fail("cal_en low and no conversion after the start-up");
      if (sw_in) fail("input switches closed during calibration");
      if (cell_index == -2) fail("two cells steered");
      if (cell_index == -1 && (!int_rst || ret_swap || !dump[CELLS] || !ret_dump))
        fail("integrators free or reference steered with no cell steered");
      if (cell_index >= 0 && !cal) fail("cell steered without cal");
    end

    // steering windows
    if (cell_index >= 0) begin
      if (window_clock < 0) start_window(cell_index);
      else if (cell_index != window_cell) fail("cell changed inside its window");
      check_window_clock();
      window_clock++;
    end else if (window_clock >= 0) begin
      end_window();
    end
    check_untouched_codes(done ? -1 : active_cell);

    reset_run = (cell_index == -1 && int_rst && ret_dump && dump === 8'hFF && cal) ? reset_run + 1 : 0;
  end

  // RUN
  int cal_enable;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "unnamed";
    if (!$value$plusargs("cal_en=%d", cal_enable)) $fatal(1, "no +cal_en=");
    cal_en = cal_enable != 0;
    for (int k = 0; k < CELLS; k++) expected[k] = MID;

    #1;
    find_best_codes();

    repeat (3) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    fork
      wait (done === 1'b1);
      begin
        repeat (SETTLE + CELLS * BITS * 40) @(posedge clk);
        fail("done never rose");
      end
    join_any
    disable fork;
    repeat (100) @(posedge clk);

    // final codes
    if (done_rises != 1) fail($sformatf("done rose %0d times", done_rises));
    if (settle_clocks != SETTLE) fail($sformatf("%0d start-up clocks, expected %0d", settle_clocks, SETTLE));
    if (cal_en && windows != CELLS * BITS)
      fail($sformatf("%0d comparisons, expected %0d", windows, CELLS * BITS));
    if (!cal_en && windows != 0) fail($sformatf("%0d comparisons with cal_en low", windows));
    for (int k = 0; k < CELLS; k++) begin
      int    code, error;
      string note;
      code  = code_of(k);
      error = code - best[k];
      note  = outside[k] ? ", outside the trim range" : "";
      $display("%s cell %0d code %0d best %0d expected %0d%s", case_name, k, code, best[k], expected[k], note);
      if (!cal_en) begin
        if (code != MID) fail($sformatf("cell %0d code %0d with cal_en low", k, code));
      end else if (outside[k]) begin
        if (code != best[k]) fail($sformatf("cell %0d outside the range ended at %0d, not %0d", k, code, best[k]));
      end else if (error > 1 || error < -1) begin
        fail($sformatf("cell %0d code %0d, best %0d", k, code, best[k]));
      end
      if (code != expected[k]) fail($sformatf("cell %0d code %0d, its reads give %0d", k, code, expected[k]));
    end

    $display("%s failures = %0d", case_name, failures);
    $finish;
  end

endmodule
