// Start-up trim of the feedback DAC cells by successive approximation against the reference cell.
module calibration #(
  parameter int CELLS        = 7,
  parameter int BITS         = 7,
  parameter int SETTLE       = 72,
  parameter int RESET_CLOCKS = 4,
  parameter int INTERVAL     = 20,
  parameter int FIRST        = 0,
  parameter int LAST         = CELLS - 1
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  cal_en,
  input  logic                  q_mid,
  output logic                  sw_in,      // input switches conduct
  output logic                  int_rst,    // both integrators in reset
  output logic                  cal,        // cells forced, return at one unit a side
  output logic                  ret_swap,
  output logic                  ret_dump,
  output logic                  bias_fast,  // gate-line filter bypassed
  output logic                  done,
  output logic [CELLS:0]        dump,       // dump[CELLS] is the reference cell
  output logic [CELLS*BITS-1:0] trim
);

  typedef enum logic [1:0] {SETTLING, TRIMMING, FINISHING, CONVERTING} state_t;

  localparam logic [BITS-1:0] MID        = BITS'(1) << (BITS - 1);
  localparam int              CELL_BITS  = $clog2(CELLS + 1);
  localparam int              BIT_BITS   = $clog2(BITS + 1);
  localparam int              WAIT_BITS  = $clog2(SETTLE + RESET_CLOCKS + 1);

  state_t               state;
  logic [WAIT_BITS-1:0] wait_count;
  logic [CELL_BITS-1:0] target;
  logic [BIT_BITS-1:0]  bit_index;
  logic [BITS-1:0]      code [CELLS];
  logic                 start;

  logic compare_int_rst, compare_steer, compare_swap, compare_ready, compare_weaker;

  cal_compare #(
    .RESET_CLOCKS(RESET_CLOCKS),
    .INTERVAL    (INTERVAL)
  ) compare (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (start),
    .q_mid  (q_mid),
    .int_rst(compare_int_rst),
    .steer  (compare_steer),
    .swap   (compare_swap),
    .ready  (compare_ready),
    .weaker (compare_weaker)
  );

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= SETTLING;
      wait_count <= '0;
      target       <= CELL_BITS'(FIRST);
      bit_index  <= BIT_BITS'(BITS - 1);
      start      <= 1'b0;
      for (int k = 0; k < CELLS; k++) code[k] <= MID;
    end else begin
      start <= 1'b0;
      case (state)
        SETTLING: begin
          if (wait_count == WAIT_BITS'(SETTLE - 1)) begin
            wait_count <= '0;
            if (cal_en) begin
              state           <= TRIMMING;
              code[FIRST]     <= MID;
              start           <= 1'b1;
            end else begin
              state <= CONVERTING;
            end
          end else begin
            wait_count <= wait_count + 1'b1;
          end
        end
        TRIMMING: begin
          if (compare_ready) begin
            // A weaker target keeps the trial bit
            if (!compare_weaker) code[target][bit_index] <= 1'b0;
            if (bit_index != 0) begin
              bit_index                 <= bit_index - 1'b1;
              code[target][bit_index - 1] <= 1'b1;
              start                     <= 1'b1;
            end else if (target != CELL_BITS'(LAST)) begin
              target                 <= target + 1'b1;
              bit_index            <= BIT_BITS'(BITS - 1);
              code[target + 1'b1]    <= MID;
              start                <= 1'b1;
            end else begin
              state <= FINISHING;
            end
          end
        end
        FINISHING: begin
          if (wait_count == WAIT_BITS'(RESET_CLOCKS - 1)) begin
            state <= CONVERTING;
          end else begin
            wait_count <= wait_count + 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

  // MODE DECODE
  always_comb begin
    sw_in     = 1'b0;
    int_rst   = 1'b1;
    cal       = 1'b0;
    ret_swap  = 1'b0;
    ret_dump  = 1'b1;
    bias_fast = 1'b0;
    done      = 1'b0;
    dump      = '1;
    case (state)
      SETTLING: bias_fast = 1'b1;
      TRIMMING: begin
        cal      = 1'b1;
        int_rst  = compare_int_rst;
        ret_swap = compare_swap;
        ret_dump = !compare_steer;
        if (compare_steer) begin
          dump[target]  = 1'b0;
          dump[CELLS] = 1'b0;
        end
      end
      CONVERTING: begin
        sw_in    = 1'b1;
        int_rst  = 1'b0;
        ret_dump = 1'b0;
        done     = 1'b1;
        dump     = {1'b1, {CELLS{1'b0}}};
      end
      default: ;
    endcase
  end

  always_comb begin
    for (int k = 0; k < CELLS; k++) trim[k*BITS +: BITS] = code[k];
  end

endmodule
