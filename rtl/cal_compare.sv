// One comparison of a DAC cell against the reference cell through the loop filter.
module cal_compare #(
  parameter int RESET_CLOCKS = 4,
  parameter int INTERVAL     = 20
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic q_mid,
  output logic int_rst,
  output logic steer,
  output logic swap,
  output logic ready,
  output logic weaker   // cell sinks less than the reference
);

  typedef enum logic [1:0] {IDLE, RESET, INTEGRATE, READ} state_t;

  localparam int COUNT_BITS = $clog2(RESET_CLOCKS + INTERVAL + 1);

  state_t                state;
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      count  <= '0;
      ready  <= 1'b0;
      weaker <= 1'b0;
    end else begin
      ready <= 1'b0;
      case (state)
        IDLE: begin
          if (start) begin
            state <= RESET;
            count <= '0;
          end
        end
        RESET: begin
          if (count == COUNT_BITS'(RESET_CLOCKS - 1)) begin
            state <= INTEGRATE;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end
        INTEGRATE: begin
          if (count == COUNT_BITS'(INTERVAL - 1)) begin
            state <= READ;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end
        READ: begin
          // The comparator latched v2 on the edge that ended the interval
          weaker <= q_mid;
          ready  <= 1'b1;
          state  <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end
  end

  // STEERING
  // The cells and the return units turn on two clocks before the integrators
  // leave reset, so the charge of each turn-on goes into the reset switches
  // and not into the integral. They turn off after the read edge.
  localparam int EARLY = 2;
  assign int_rst = (state != INTEGRATE);
  assign steer   = (state == INTEGRATE)
                || ((state == RESET) && (count >= COUNT_BITS'(RESET_CLOCKS - EARLY)));

  // RETURN CHOPPING
  // The return units swap sides for the middle half of the interval, so their
  // mismatch cancels in both integrals.
  assign swap    = (state == INTEGRATE)
                && (count >= COUNT_BITS'(INTERVAL / 4))
                && (count <  COUNT_BITS'((3 * INTERVAL) / 4));

endmodule
