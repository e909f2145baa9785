// Real-number model of the modulator loop, with its parameters from the block simulations of one corner.
`timescale 1ns / 1fs

module ctsd_loop (
  input  logic        clk,
  input  real         vin,        // differential input (V)
  input  logic        sw_in,
  input  logic        int_rst,
  input  logic        cal,
  input  logic        ret_swap,
  input  logic        ret_dump,
  input  logic [7:0]  dump,       // dump[7] is the reference cell
  input  logic [48:0] trim,       // cell k at trim[7k +: 7]
  output logic [6:0]  q
);

  localparam int   CELLS     = 7;
  localparam int   BITS      = 7;
  localparam int   LEGS      = 9;        // offset, bits 0 to 4, units a, b and c of bits 6 and 5
  localparam real  PI        = 3.14159265358979;

  // PARAMETER FILE
  string file_names [$];
  real   file_values [$];

  function automatic real parameter_value(string name);
    foreach (file_names[k])
      if (file_names[k] == name) return file_values[k];
    $fatal(1, "ctsd_loop: parameter %s is missing from the parameter file", name);
    return 0.0;
  endfunction

  task automatic read_parameters();
    string path, line, name;
    real   value;
    int    handle, count, number;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "ctsd_loop: no +params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "ctsd_loop: cannot open %s", path);
    number = 0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      number++;
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
        line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2)
        $fatal(1, "ctsd_loop: line %0d of %s is not 'name value': %s", number, path, line);
      foreach (file_names[k])
        if (file_names[k] == name)
          $fatal(1, "ctsd_loop: parameter %s is given twice in %s", name, path);
      file_names.push_back(name);
      file_values.push_back(value);
    end
    $fclose(handle);
  endtask

  // LOOP PARAMETERS
  real r_in, r_z1, c_1, r_2, r_z2, c_2;
  real ota_gain [2], ota_pole1 [2], ota_pole2 [2], ota_zero_share [2], ota_offset [2];
  real ladder_step, comp_offset [CELLS], comp_delay [CELLS];
  real leg [CELLS][LEGS];
  real reference_current, return_p, return_n, return_a, return_b, dac_delay;
  real noise_density;

  function automatic real cell_current(int index, int code);
    real current;
    int  upper;
    if (index == CELLS) return reference_current;
    upper   = code >> 5;
    current = leg[index][0];
    for (int b = 0; b < 5; b++)
      if (code[b]) current += leg[index][1 + b];
    for (int unit = 0; unit < 3; unit++)
      if (upper > unit) current += leg[index][6 + unit];
    return current;
  endfunction

  task automatic load();
    real rc_scale;
    string stage;
    read_parameters();

    r_in  = parameter_value("r_in");
    r_z1  = parameter_value("r_z1");
    c_1   = parameter_value("c_1");
    r_2   = parameter_value("r_2");
    r_z2  = parameter_value("r_z2");
    c_2   = parameter_value("c_2");

    // The RC cases keep the measured resistors, whose spread the DAC current follows through iref,
    // and move the capacitors so that each integrator's RC is the given share of nominal.
    if ($value$plusargs("rc_scale=%f", rc_scale) && rc_scale > 0) begin
      c_1 = c_1 * rc_scale / parameter_value("rc_1");
      c_2 = c_2 * rc_scale / parameter_value("rc_2");
    end

    for (int k = 0; k < 2; k++) begin
      stage = $sformatf("ota%0d_", k + 1);
      ota_gain[k]   = parameter_value({stage, "gain"});
      ota_pole1[k]  = 2.0 * PI * parameter_value({stage, "pole1"});
      ota_pole2[k]  = 2.0 * PI * parameter_value({stage, "pole2"});
      ota_offset[k] = parameter_value({stage, "offset"});
      // a zero of 0 Hz stands for none
      ota_zero_share[k] = parameter_value({stage, "zero"}) == 0.0 ? 0.0
                        : parameter_value({stage, "pole2"}) / parameter_value({stage, "zero"});
    end

    ladder_step = parameter_value("ladder_step");
    for (int k = 0; k < CELLS; k++) begin
      comp_offset[k] = parameter_value($sformatf("comp%0d_offset", k));
      comp_delay[k]  = parameter_value($sformatf("comp%0d_delay", k));
      for (int j = 0; j < LEGS; j++)
        leg[k][j] = parameter_value($sformatf("cell%0d_leg%0d", k, j));
    end
    reference_current = parameter_value("cell7_current");
    return_p  = parameter_value("return_p");
    return_n  = parameter_value("return_n");
    return_a  = parameter_value("return_a");
    return_b  = parameter_value("return_b");
    dac_delay = parameter_value("dac_delay");
    noise_density = parameter_value("noise_density");

    // Every delay schedules an event of its own, so none may be zero.
    if (dac_delay <= 0.0) $fatal(1, "ctsd_loop: dac_delay must be positive");
    foreach (comp_delay[k])
      if (comp_delay[k] <= 0.0) $fatal(1, "ctsd_loop: comp%0d_delay must be positive", k);
  endtask

  // STATE
  // Voltages are differential (p less n). The feedback branch of each integrator runs from the
  // opposite output through Rz and C to its virtual ground, so v1 = +A1 (vg1 + offset).
  localparam int STATES = 6;     // across C1, across C2, then two poles of each op-amp
  localparam int VC1 = 0, VC2 = 1, OTA1_X = 2, OTA1_Y = 3, OTA2_X = 4, OTA2_Y = 5;
  localparam int WIDE = 2 * STATES;

  real state [STATES];
  real t_last;                   // s
  real peak_v1, peak_v2;

  // inputs as they stand since the last event
  real vin_held, noise_held, g_in, i_dac;
  bit  reset_held;

  // cell steering after the retiming latches: +1 sinks from vg1p, -1 from vg1n, 0 dumped
  int  side [CELLS + 1];

  function automatic real opamp_output(int k, real x, real y);
    return y + ota_zero_share[k] * (x - y);
  endfunction

  function automatic real first_output();
    return opamp_output(0, state[OTA1_X], state[OTA1_Y]);
  endfunction

  function automatic real second_output();
    return opamp_output(1, state[OTA2_X], state[OTA2_Y]);
  endfunction

  // The loop's equations with the inputs held: rate = dx/dt at x = probe.
  real probe [STATES];
  real rate [STATES];

  task automatic slopes();
    real v1, v2, vg1, vg2, branch1, branch2;
    v1 = opamp_output(0, probe[OTA1_X], probe[OTA1_Y]);
    v2 = opamp_output(1, probe[OTA2_X], probe[OTA2_Y]);

    // first virtual ground: input, DAC and feedback branch
    vg1     = (g_in * (vin_held + noise_held) + i_dac + (-v1 - probe[VC1]) / r_z1) / (g_in + 1.0 / r_z1);
    branch1 = (-v1 - probe[VC1] - vg1) / r_z1;

    // second virtual ground
    vg2     = (v1 / r_2 + (-v2 - probe[VC2]) / r_z2) / (1.0 / r_2 + 1.0 / r_z2);
    branch2 = (-v2 - probe[VC2] - vg2) / r_z2;

    // reset switches short both capacitors
    rate[VC1] = reset_held ? 0.0 : branch1 / c_1;
    rate[VC2] = reset_held ? 0.0 : branch2 / c_2;

    // op-amps, two poles each
    rate[OTA1_X] = ota_pole1[0] * (ota_gain[0] * (vg1 + ota_offset[0]) - probe[OTA1_X]);
    rate[OTA1_Y] = ota_pole2[0] * (probe[OTA1_X] - probe[OTA1_Y]);
    rate[OTA2_X] = ota_pole1[1] * (ota_gain[1] * (vg2 + ota_offset[1]) - probe[OTA2_X]);
    rate[OTA2_Y] = ota_pole2[1] * (probe[OTA2_X] - probe[OTA2_Y]);
  endtask

  // EXACT STEP
  // Between events the loop is linear with constant inputs, dx/dt = A x + c, so
  // x(t + span) = Phi x(t) + Gamma c with Phi = exp(A span) and Gamma its integral over the span.
  // A is read from the equations above column by column. Phi and Gamma are kept for each span and
  // mode (input switch, reset), since the same spans recur every clock.
  localparam int CACHE = 128;
  longint cache_key [CACHE];
  real    cache_phi [CACHE][STATES][STATES];
  real    cache_gamma [CACHE][STATES][STATES];
  int     cache_used = 0;

  real    big [WIDE][WIDE];
  real    term [WIDE][WIDE];
  real    sum [WIDE][WIDE];
  real    product [WIDE][WIDE];

  task automatic drive_at_zero();
    foreach (probe[i]) probe[i] = 0.0;
    slopes();
  endtask

  // big = [[A span, I span], [0, 0]]
  task automatic load_system(real span);
    real offset [STATES];
    foreach (big[i, j]) big[i][j] = 0.0;
    drive_at_zero();
    foreach (offset[i]) offset[i] = rate[i];
    for (int j = 0; j < STATES; j++) begin
      foreach (probe[i]) probe[i] = (i == j) ? 1.0 : 0.0;
      slopes();
      for (int i = 0; i < STATES; i++) big[i][j] = (rate[i] - offset[i]) * span;
      big[j][STATES + j] = span;
    end
  endtask

  task automatic square_sum();
    foreach (product[i, j]) begin
      product[i][j] = 0.0;
      for (int k = 0; k < WIDE; k++) product[i][j] += sum[i][k] * sum[k][j];
    end
    foreach (sum[i, j]) sum[i][j] = product[i][j];
  endtask

  // exp(big) by scaling, a Taylor series and squaring
  task automatic exponential();
    real norm, row;
    int  squarings;
    norm = 0.0;
    for (int i = 0; i < WIDE; i++) begin
      row = 0.0;
      for (int j = 0; j < WIDE; j++) row += big[i][j] < 0.0 ? -big[i][j] : big[i][j];
      if (row > norm) norm = row;
    end
    squarings = 0;
    while (norm > 0.25) begin
      norm = norm / 2.0;
      squarings++;
    end
    foreach (big[i, j]) begin
      big[i][j]  = big[i][j] / (2.0 ** squarings);
      term[i][j] = (i == j) ? 1.0 : 0.0;
      sum[i][j]  = term[i][j];
    end
    for (int order = 1; order <= 12; order++) begin
      foreach (product[i, j]) begin
        product[i][j] = 0.0;
        for (int k = 0; k < WIDE; k++) product[i][j] += term[i][k] * big[k][j];
        product[i][j] = product[i][j] / order;
      end
      foreach (sum[i, j]) begin
        term[i][j] = product[i][j];
        sum[i][j] += term[i][j];
      end
    end
    repeat (squarings) square_sum();
  endtask

  task automatic find_propagator(input real span, output int index);
    longint key;
    key = (longint'(span * 1e15 + 0.5) << 2) | (longint'(g_in != 0.0) << 1) | longint'(reset_held);
    for (int k = 0; k < cache_used; k++)
      if (cache_key[k] == key) begin
        index = k;
        return;
      end
    if (cache_used == CACHE)
      $fatal(1, "ctsd_loop: more than %0d distinct spans between events", CACHE);
    load_system(span);
    exponential();
    index = cache_used;
    cache_key[index] = key;
    for (int i = 0; i < STATES; i++)
      for (int j = 0; j < STATES; j++) begin
        cache_phi[index][i][j]   = sum[i][j];
        cache_gamma[index][i][j] = sum[i][STATES + j];
      end
    cache_used++;
  endtask

  task automatic advance();
    real t_now, span;
    real next [STATES];
    int  index;
    t_now = $realtime * 1e-9;
    span  = t_now - t_last;
    if (span <= 0.0) return;
    find_propagator(span, index);
    drive_at_zero();
    for (int i = 0; i < STATES; i++) begin
      next[i] = 0.0;
      for (int j = 0; j < STATES; j++)
        next[i] += cache_phi[index][i][j] * state[j] + cache_gamma[index][i][j] * rate[j];
    end
    foreach (state[i]) state[i] = next[i];
    if (reset_held) begin
      state[VC1] = 0.0;
      state[VC2] = 0.0;
    end
    foreach (state[i])
      if (state[i] != state[i])
        $fatal(1, "ctsd_loop: the loop state is not a number at %0.3f us", t_now * 1e6);
    peak_v1 = peak(peak_v1, first_output());
    peak_v2 = peak(peak_v2, second_output());
    t_last = t_now;
  endtask

  function automatic real peak(real so_far, real value);
    return value > so_far ? value : (-value > so_far ? -value : so_far);
  endfunction

  // DAC AND RETURN
  // Each cell sinks its trimmed current from the side it is steered to. The return sources 3.5 units a
  // side in conversion, and in calibration one unit a side, the two units swapping sides with ret_swap.
  task automatic update_dac();
    real sink;
    real source_p, source_n;
    sink = 0.0;
    for (int k = 0; k <= CELLS; k++)
      if (side[k] != 0) sink += side[k] * cell_current(k, k < CELLS ? int'(trim[BITS * k +: BITS]) : 0);
    if (ret_dump) begin
      source_p = 0.0;
      source_n = 0.0;
    end else if (cal) begin
      source_p = ret_swap ? return_b : return_a;
      source_n = ret_swap ? return_a : return_b;
    end else begin
      source_p = return_p;
      source_n = return_n;
    end
    i_dac = (source_p - source_n) - sink;
  endtask

  task automatic hold_inputs();
    vin_held   = vin;
    g_in       = sw_in ? 1.0 / r_in : 0.0;
    reset_held = int_rst;
    if (reset_held) begin
      state[VC1] = 0.0;
      state[VC2] = 0.0;
    end
    update_dac();
  endtask

  // NOISE
  // A seeded xorshift sequence, the same in every simulator, held for a clock.
  longint unsigned noise_state;
  real             clock_period;
  real             last_rise;

  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state >> 11) + 1.0) / 9007199254740993.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // TIME ZERO
  initial begin
    int seed;
    load();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noise_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    for (int k = 0; k < 8; k++) void'(uniform());
    foreach (state[i]) state[i] = 0.0;
    peak_v1 = 0.0;
    peak_v2 = 0.0;
    t_last = 0.0;
    noise_held = 0.0;
    clock_period = 0.0;
    last_rise = -1.0;
    q = '0;
    for (int k = 0; k <= CELLS; k++) side[k] = 0;
    hold_inputs();
  end

  // EVENTS
  always @(vin or sw_in or int_rst or cal or ret_swap or ret_dump or trim) begin
    advance();
    hold_inputs();
  end

  // input noise of one clock, white in band at the .noise density
  always @(posedge clk) begin
    real now;
    advance();
    now = $realtime * 1e-9;
    if (last_rise >= 0.0) clock_period = now - last_rise;
    last_rise = now;
    if (clock_period > 0.0) begin
      noise_held = noise_density * $sqrt(0.5 / clock_period) * gaussian();
      hold_inputs();
    end
  end

  // Each comparator decides on the rising edge and its output follows after its own delay.
  for (genvar k = 0; k < CELLS; k++) begin : comparator
    always @(posedge clk) begin
      bit decision;
      advance();
      decision = second_output() > (k - 3) * ladder_step + comp_offset[k];
      #(comp_delay[k] * 1e9) q[k] = decision;
    end
  end

  // The cells' latches pass q, cal and dump while the clock is low, and the cells switch dac_delay
  // after the falling edge.
  always @(negedge clk) begin
    bit [CELLS-1:0] code_latched;
    bit [CELLS:0]   dump_latched;
    bit             cal_latched;
    code_latched = q;
    dump_latched = dump;
    cal_latched  = cal;
    #(dac_delay * 1e9);
    advance();
    for (int k = 0; k <= CELLS; k++) begin
      if (dump_latched[k])
        side[k] = 0;
      else if (k == CELLS)
        side[k] = -1;
      else if (cal_latched)
        side[k] = 1;
      else
        side[k] = code_latched[k] ? 1 : -1;
    end
    hold_inputs();
  end

endmodule
