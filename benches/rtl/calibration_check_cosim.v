// Calibration of one cell, then the same comparison stepped over the codes around its result.
module calibration_check_cosim #(
  parameter CELL   = 0,
  parameter STEPS  = 5
) (
  input  wire [3:0]  in,         // clk rst_n cal_en q_mid
  output wire [14:0] control,    // dump[7:0] done bias_fast ret_dump ret_swap cal int_rst sw_in
  output wire [27:0] trim_low,   // cells 0 to 3
  output wire [20:0] trim_high   // cells 4 to 6
);

  wire        clk = in[3];
  wire        rst_n = in[2];
  wire [14:0] product_control;
  wire [27:0] product_trim_low;
  wire [20:0] product_trim_high;

  calibration_cosim #(
    .FIRST(CELL),
    .LAST (CELL)
  ) product (
    .in       (in),
    .control  (product_control),
    .trim_low (product_trim_low),
    .trim_high(product_trim_high)
  );

  wire [63:0] converting = {product_trim_high, product_trim_low, product_control};
  wire        done = product_control[6];
  wire [48:0] trim = converting[63:15];

  // STEPPING
  // Once the controller is done, its result is compared again at the result
  // minus two up to the result plus two, one code a comparison.
  reg        stepping, finished, start;
  reg  [2:0] step;
  reg  [7:0] step_code;
  wire [6:0] result = trim[CELL*7 +: 7];
  wire       check_int_rst, check_steer, check_swap, check_ready, check_weaker;

  cal_compare stepper (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (start),
    .q_mid  (in[0]),
    .int_rst(check_int_rst),
    .steer  (check_steer),
    .swap   (check_swap),
    .ready  (check_ready),
    .weaker (check_weaker)
  );

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stepping <= 1'b0;
      finished <= 1'b0;
      start    <= 1'b0;
      step     <= 3'd0;
    end else begin
      start <= 1'b0;
      if (done && !stepping && !finished) begin
        stepping <= 1'b1;
        step     <= 3'd0;
        start    <= 1'b1;
      end else if (stepping && check_ready) begin
        if (step == 3'(STEPS - 1)) begin
          stepping <= 1'b0;
          finished <= 1'b1;
        end else begin
          step  <= step + 1'b1;
          start <= 1'b1;
        end
      end
    end
  end

  // codes below 0 or above 127 are clamped
  always @* begin
    step_code = {1'b0, result} + {5'd0, step} - 8'd2;
    if ({1'b0, result} + {5'd0, step} < 8'd2) step_code = 8'd0;
    else if (step_code > 8'd127) step_code = 8'd127;
  end

  reg  [7:0]  check_dump;
  reg  [48:0] check_trim;

  always @* begin
    check_dump = 8'hff;
    if (check_steer) begin
      check_dump[CELL] = 1'b0;
      check_dump[7]    = 1'b0;
    end
    check_trim = trim;
    check_trim[CELL*7 +: 7] = step_code[6:0];
  end

  wire [63:0] checking   = {check_trim, check_dump, 1'b0, 1'b0, !check_steer, check_swap, 1'b1,
                            check_int_rst, 1'b0};
  wire [63:0] all        = stepping ? checking : converting;

  // d_cosim reads no more than 31 bits of one vector, so the outputs leave in three
  assign control   = all[14:0];
  assign trim_low  = all[42:15];
  assign trim_high = all[63:43];

endmodule
