// Slice of the calibration outputs as one vector, for ngspice's d_cosim.
module calibration_cosim #(
  parameter OFFSET = 0,
  parameter WIDTH  = 15
) (
  input  wire [3:0]       in,   // clk rst_n cal_en q_mid
  output wire [WIDTH-1:0] out
);

  wire        sw_in, int_rst, cal, ret_swap, ret_dump, bias_fast, done;
  wire [7:0]  dump;
  wire [48:0] trim;

  calibration controller (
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

  // d_cosim reads at most 31 bits of a vector correctly, so the 64 outputs
  // leave in three slices from three copies of the controller.
  wire [63:0] all = {trim, dump, done, bias_fast, ret_dump, ret_swap, cal, int_rst, sw_in};

  assign out = all[OFFSET +: WIDTH];

endmodule
