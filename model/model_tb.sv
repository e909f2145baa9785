// Loop model with the calibration controller, a 20 MHz clock and a sine or DC input.
`timescale 1ns / 1fs

module model_tb;

  localparam real PERIOD = 50.0;      // ns
  localparam int  INPUT_STEPS = 8;    // input updates a clock
  localparam real PI = 3.14159265358979;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_en;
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

  // SETTINGS
  int    codes, settle, cycles, cal_enable;
  real   duty, vin_dc, amplitude, frequency;
  bit    sine;
  string out_path;

  initial begin
    if (!$value$plusargs("codes=%d", codes)) codes = 1024;
    if (!$value$plusargs("settle=%d", settle)) settle = 8;
    if (!$value$plusargs("cal_en=%d", cal_enable)) cal_enable = 1;
    if (!$value$plusargs("duty=%f", duty)) duty = 0.5;
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: no +out=FILE");
    sine = $value$plusargs("amplitude=%f", amplitude);
    if (sine) begin
      if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tb: +amplitude needs +cycles");
      frequency = cycles / (codes * PERIOD * 1e-9);
    end else if (!$value$plusargs("vin_dc=%f", vin_dc)) begin
      $fatal(1, "model_tb: give +vin_dc= or +amplitude= with +cycles=");
    end
    if (duty <= 0.1 || duty >= 0.9) $fatal(1, "model_tb: duty %f out of range", duty);
    cal_en = cal_enable != 0;
  end

  // CLOCK
  initial begin
    #(PERIOD * (1.0 - duty));
    forever begin
      clk = 1'b1;
      #(PERIOD * duty);
      clk = 1'b0;
      #(PERIOD * (1.0 - duty));
    end
  end

  // INPUT
  // The input is updated in steps of a sixteenth of a clock from the edges, so no update shares a time
  // with an edge. Its images then alias onto the tone itself and add no in-band error. A sine starts
  // from zero phase at the rising edge of the first recorded code, as in the modulator bench.
  real record_start = -1.0;

  initial begin
    #(PERIOD / (2 * INPUT_STEPS));
    forever begin
      if (!sine)
        vin = vin_dc;
      else if (record_start < 0.0 || $realtime < record_start)
        vin = 0.0;
      else
        vin = amplitude * $sin(2.0 * PI * frequency * ($realtime - record_start) * 1e-9);
      #(PERIOD / INPUT_STEPS);
    end
  end

  // SEQUENCE
  int handle;

  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    wait (done === 1'b1);
    @(negedge clk);
    $display("done at %0.3f us", $realtime * 1e-3);
    for (int k = 0; k < 7; k++) report_cell(k);
    repeat (settle) @(negedge clk);
    record_start = $realtime + PERIOD * (1.0 - duty);

    handle = $fopen(out_path, "w");
    if (handle == 0) $fatal(1, "model_tb: cannot write %s", out_path);
    loop.peak_v1 = 0.0;
    loop.peak_v2 = 0.0;
    // q is valid from 5 ns after the rising edge, so each code is taken at the falling edge
    for (int n = 0; n < codes; n++) begin
      @(negedge clk);
      $fdisplay(handle, "%0d", $countones(q));
    end
    $fclose(handle);
    $display("peak_v1 = %0.4f V", loop.peak_v1 / 2);
    $display("peak_v2 = %0.4f V", loop.peak_v2 / 2);
    $finish;
  end

  function automatic real distance(real a, real b);
    return a > b ? a - b : b - a;
  endfunction

  // Calibrated code of a cell beside its best code in the model, the code whose current lies nearest
  // the reference cell's.
  task automatic report_cell(int k);
    int  code, best;
    real reference, error, lsb;
    code      = int'(trim[7 * k +: 7]);
    reference = loop.cell_current(7, 0);
    best      = 0;
    for (int c = 1; c < 128; c++)
      if (distance(loop.cell_current(k, c), reference) < distance(loop.cell_current(k, best), reference))
        best = c;
    lsb   = (loop.cell_current(k, 127) - loop.cell_current(k, 0)) / 127;
    error = (loop.cell_current(k, code) - reference) / lsb;
    $display("cell %0d code %0d best %0d error %0.3f LSB", k, code, best, error);
  endtask

endmodule
