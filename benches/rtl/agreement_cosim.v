// Product controller with a short start-up, for benches that begin from a settled operating point.
module agreement_cosim #(
  parameter SETTLE = 4
) (
  input  wire [3:0]  in,         // clk rst_n cal_en q_mid
  output wire [14:0] control,    // dump[7:0] done bias_fast ret_dump ret_swap cal int_rst sw_in
  output wire [27:0] trim_low,   // cells 0 to 3
  output wire [20:0] trim_high   // cells 4 to 6
);

  wire        sw_in, int_rst, cal, ret_swap, ret_dump, bias_fast, done;
  wire [7:0]  dump;
  wire [48:0] trim;

  calibration #(
    .SETTLE(SETTLE)
  ) controller (
    .clk      (in[3]),
    .rst_n    (in[2]),
    .cal_en   (in[1]),
    .q_mid    (in[0]),
    .sw_in    (sw_in),
    .int_rst  (int_rst),
    .cal      (cal),
    .ret_swap (ret_swap),
    .ret_dump (ret_dump),
    .bias_fast(bias_fast),
    .done     (done),
    .dump     (dump),
    .trim     (trim)
  );

  wire [63:0] all = {trim, dump, done, bias_fast, ret_dump, ret_swap, cal, int_rst, sw_in};

  // d_cosim reads no more than 31 bits of one vector, so the outputs leave in three
  assign control   = all[14:0];
  assign trim_low  = all[42:15];
  assign trim_high = all[63:43];

endmodule
