// Calibration of two cells alone, one after the other, after a short start-up from a settled operating point.
module calibration_check_cosim #(
  parameter FIRST_CELL  = 0,
  parameter SECOND_CELL = 6,
  parameter SETTLE      = 4
) (
  input  wire [3:0]  in,         // clk rst_n cal_en q_mid
  output wire [14:0] control,    // dump[7:0] done bias_fast ret_dump ret_swap cal int_rst sw_in
  output wire [27:0] trim_low,   // cells 0 to 3
  output wire [20:0] trim_high   // cells 4 to 6
);

  wire clk    = in[3];
  wire rst_n  = in[2];
  wire cal_en = in[1];
  wire q_mid  = in[0];

  // FIRST CELL
  wire        first_sw_in, first_int_rst, first_cal, first_ret_swap, first_ret_dump, first_bias_fast;
  wire        first_done;
  wire [7:0]  first_dump;
  wire [48:0] first_trim;

  calibration #(
    .FIRST (FIRST_CELL),
    .LAST  (FIRST_CELL),
    .SETTLE(SETTLE)
  ) first (
    .clk      (clk),
    .rst_n    (rst_n),
    .cal_en   (cal_en),
    .q_mid    (q_mid),
    .sw_in    (first_sw_in),
    .int_rst  (first_int_rst),
    .cal      (first_cal),
    .ret_swap (first_ret_swap),
    .ret_dump (first_ret_dump),
    .bias_fast(first_bias_fast),
    .done     (first_done),
    .dump     (first_dump),
    .trim     (first_trim)
  );

  // SECOND CELL
  // Released on the clock after the first is done. One settling clock stands in for the
  // product's step to the next cell, and its filter bypass is masked.
  reg second_rst_n;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) second_rst_n <= 1'b0;
    else        second_rst_n <= first_done;
  end

  wire        second_sw_in, second_int_rst, second_cal, second_ret_swap, second_ret_dump;
  wire        second_bias_fast, second_done;
  wire [7:0]  second_dump;
  wire [48:0] second_trim;

  calibration #(
    .FIRST (SECOND_CELL),
    .LAST  (SECOND_CELL),
    .SETTLE(1)
  ) second (
    .clk      (clk),
    .rst_n    (second_rst_n),
    .cal_en   (cal_en),
    .q_mid    (q_mid),
    .sw_in    (second_sw_in),
    .int_rst  (second_int_rst),
    .cal      (second_cal),
    .ret_swap (second_ret_swap),
    .ret_dump (second_ret_dump),
    .bias_fast(second_bias_fast),
    .done     (second_done),
    .dump     (second_dump),
    .trim     (second_trim)
  );

  // OUTPUT SELECT
  reg [48:0] trim;

  always @* begin
    trim = first_trim;
    trim[SECOND_CELL*7 +: 7] = second_trim[SECOND_CELL*7 +: 7];
  end

  wire [14:0] first_control  = {first_dump, first_done, first_bias_fast, first_ret_dump, first_ret_swap,
                                first_cal, first_int_rst, first_sw_in};
  wire [14:0] second_control = {second_dump, second_done, 1'b0, second_ret_dump, second_ret_swap,
                                second_cal, second_int_rst, second_sw_in};
  wire [63:0] all = {trim, first_done ? second_control : first_control};

  // d_cosim reads no more than 31 bits of one vector, so the outputs leave in three
  assign control   = all[14:0];
  assign trim_low  = all[42:15];
  assign trim_high = all[63:43];

endmodule
