// Reset of the product controller at each step of its sequence, with every output bit watched.
`timescale 1ns/1ps
module calibration_reset_tb;

  localparam int CELLS = 7;
  localparam int BITS  = 7;
  localparam int WIDTH = 7 + (CELLS + 1) + CELLS * BITS;

  logic clk = 1'b0, rst_n = 1'b1, cal_en = 1'b1, q_mid = 1'bx;
  logic sw_in, int_rst, cal, ret_swap, ret_dump, bias_fast, done;
  logic [CELLS:0]        dump;
  logic [CELLS*BITS-1:0] trim;

  calibration dut (.*);

  always #25 clk = ~clk;

  wire [WIDTH-1:0] outputs = {sw_in, int_rst, cal, ret_swap, ret_dump, bias_fast, done, dump, trim};
  wire [WIDTH-1:0] reset_value = {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, {(CELLS + 1){1'b1}},
                                  {CELLS{BITS'(64)}}};

  // COMPARATOR
  // The middle comparator is unknown until the first reset, then a seeded random decision.
  int unsigned seed = 1;
  logic        watching = 1'b0;

  always @(posedge clk) if (watching) q_mid <= #2 $urandom(seed) % 2;

  // WATCH
  int    unknowns = 0, wrong_values = 0, samples = 0;
  string step = "power-up";

  task automatic sample(string when);
    int count = 0;
    if (!watching) return;
    samples++;
    for (int k = 0; k < WIDTH; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
    if (count > 0) begin
      $display("UNKNOWN %0d output bits at %0t ns, %s, %s", count, $time, step, when);
      unknowns += count;
    end
    if (!rst_n && outputs !== reset_value) begin
      $display("WRONG reset value at %0t ns, %s: %h, expected %h", $time, step, outputs, reset_value);
      wrong_values++;
    end
  endtask

  always @(negedge clk) sample("mid-clock");
  always @(rst_n) #1 sample(rst_n ? "after release" : "after assertion");

  // Reset is asserted off the clock edges, held for two clocks and released on a falling edge.
  task automatic pulse_reset(string name);
    step = name;
    #7 rst_n = 1'b0;
    watching = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
  endtask

  task automatic wait_clocks(int clocks);
    repeat (clocks) @(posedge clk);
  endtask

  // The controller is busy far longer than any of these waits, so a wait that runs out is a hang.
  task automatic wait_for_bit(int target_cell, int bit_number, logic integrating);
    fork
      wait (dut.target == target_cell && dut.bit_index == bit_number && dut.compare_int_rst == !integrating);
      begin
        wait_clocks(4000);
        $fatal(1, "cell %0d bit %0d never reached", target_cell, bit_number);
      end
    join_any
    disable fork;
  endtask

  task automatic wait_for_read(int target_cell, int bit_number);
    fork
      do @(posedge clk); while (!(dut.target == target_cell && dut.bit_index == bit_number && dut.compare_ready));
      begin
        wait_clocks(4000);
        $fatal(1, "read of cell %0d bit %0d never came", target_cell, bit_number);
      end
    join_any
    disable fork;
  endtask

  task automatic wait_for_done;
    fork
      wait (done === 1'b1);
      begin
        wait_clocks(4000);
        $fatal(1, "done never rose in %s", step);
      end
    join_any
    disable fork;
  endtask

  // SEQUENCE
  initial begin
    wait_clocks(3);
    pulse_reset("power-up");

    wait_clocks(30);
    pulse_reset("settling");

    wait_for_bit(0, 3, 1'b1);
    wait_clocks(8);
    pulse_reset("mid-trim of cell 0");

    wait_for_read(0, 0);
    pulse_reset("between cells 0 and 1");

    wait_for_bit(4, 6, 1'b0);
    pulse_reset("reset phase of cell 4");

    wait_for_read(CELLS - 1, 0);
    @(negedge clk);
    if (cal !== 1'b0 || done !== 1'b0) $fatal(1, "no finishing step after the last read");
    pulse_reset("finishing");

    wait_for_done();
    wait_clocks(10);
    pulse_reset("converting");

    cal_en = 1'b0;
    wait_clocks(40);
    pulse_reset("settling with cal_en low");

    wait_for_done();
    wait_clocks(10);
    cal_en = 1'b1;
    pulse_reset("converting with cal_en low");

    wait_clocks(5);
    cal_en = 1'b0;
    wait_clocks(10);
    cal_en = 1'b1;
    wait_for_done();
    wait_clocks(4);

    $display("reset samples = %0d", samples);
    $display("reset_value_errors = %0d", wrong_values);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
