// Check build against cells whose best codes are known: cells 0 and 6 alone, in that order.
`timescale 1ns/1ps
module calibration_check_tb;

  localparam int BITS = 7;

  logic        clk = 1'b0, rst_n = 1'b0, cal_en = 1'b1, q_mid = 1'b0;
  wire  [14:0] control;
  wire  [27:0] trim_low;
  wire  [20:0] trim_high;

  calibration_check_cosim dut (
    .in       ({clk, rst_n, cal_en, q_mid}),
    .control  (control),
    .trim_low (trim_low),
    .trim_high(trim_high)
  );

  wire [48:0] trim      = {trim_high, trim_low};
  wire [7:0]  dump      = control[14:7];
  wire        done      = control[6];
  wire        bias_fast = control[5];
  wire        cal       = control[2];
  wire        sw_in     = control[0];

  always #25 clk = ~clk;

  // CELL MODEL
  int best [7] = '{90, 64, 64, 64, 64, 64, 17};
  int failures = 0;
  int order [$];
  int fast_clocks = 0;
  int under_test;

  always @(posedge clk) begin
    if (bias_fast && rst_n) fast_clocks++;
    if (cal && !dump[7]) begin
      under_test = -1;
      for (int k = 0; k < 7; k++) if (!dump[k]) under_test = k;
      if (under_test < 0) begin
        $display("FAIL no cell steered against the reference");
        failures++;
      end else begin
        if (order.size() == 0 || order[$] != under_test) order.push_back(under_test);
        q_mid <= (int'(trim[under_test*BITS +: BITS]) < best[under_test]);
      end
    end
  end

  initial begin
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (2000) begin
      @(posedge clk);
      if (done) break;
    end
    if (!done) begin
      $display("FAIL done never rose");
      failures++;
    end
    if (order.size() != 2 || order[0] != 0 || order[1] != 6) begin
      $display("FAIL %0d cells calibrated, expected cell 0 then cell 6", order.size());
      failures++;
    end
    if (fast_clocks != dut.SETTLE) begin
      $display("FAIL filter bypassed for %0d clocks, expected the %0d of the start-up", fast_clocks, dut.SETTLE);
      failures++;
    end
    for (int k = 0; k < 7; k++) begin
      int expected, code;
      code = trim[k*BITS +: BITS];
      expected = (k == 0 || k == 6) ? best[k] - 1 : 64;
      if (code != expected) begin
        $display("FAIL cell %0d code %0d, expected %0d", k, code, expected);
        failures++;
      end
    end
    if (!sw_in || cal || dump != 8'h80) begin
      $display("FAIL conversion not restored");
      failures++;
    end
    $display("check failures = %0d", failures);
    $finish;
  end

endmodule
