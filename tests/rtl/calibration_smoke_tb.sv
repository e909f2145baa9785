// Calibration sequence against cells whose best codes are known.
`timescale 1ns/1ps
module calibration_smoke_tb;

  localparam int CELLS = 7;
  localparam int BITS  = 7;

  logic clk = 1'b0, rst_n = 1'b0, cal_en = 1'b1, q_mid = 1'b0;
  logic sw_in, int_rst, cal, ret_swap, ret_dump, bias_fast, done;
  logic [CELLS:0]        dump;
  logic [CELLS*BITS-1:0] trim;

  calibration #(.SETTLE(8), .INTERVAL(20)) dut (.*);

  always #25 clk = ~clk;

  // CELL MODEL
  // A cell is weaker than the reference while its code is below its best code.
  int best [CELLS] = '{5, 64, 127, 0, 33, 90, 71};
  int failures = 0;
  int steered_clocks;
  int under_test;

  always @(posedge clk) begin
    if (cal && !dump[CELLS]) begin
      under_test = -1;
      for (int k = 0; k < CELLS; k++) if (!dump[k]) under_test = k;
      if (under_test < 0) begin
        $display("FAIL no cell steered against the reference");
        failures++;
      end else begin
        q_mid <= (int'(trim[under_test*BITS +: BITS]) < best[under_test]);
      end
    end
  end

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (20000) begin
      @(posedge clk);
      if (done) break;
    end
    if (!done) begin
      $display("FAIL done never rose");
      failures++;
    end
    for (int k = 0; k < CELLS; k++) begin
      int expected, code;
      code = trim[k*BITS +: BITS];
      // the SAR lands on the last code that still reads weaker
      expected = (best[k] > 0) ? best[k] - 1 : 0;
      if (code != expected) begin
        $display("FAIL cell %0d code %0d best %0d", k, code, best[k]);
        failures++;
      end
    end
    if (!sw_in || int_rst || cal || dump != 8'h80) begin
      $display("FAIL conversion not restored");
      failures++;
    end
    $display("smoke failures = %0d", failures);
    $finish;
  end

endmodule
