// Self-test sequencer: counts ones of the bitstream for each test current polarity and judges the difference.
module sequencer #(
  parameter int WAKE_CLOCKS  = 128,
  parameter int GAP_CLOCKS   = 16,
  parameter int COUNT_CLOCKS = 128
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              bit_in,       // modulator bitstream, 1 for current into WE
  input  logic signed [8:0] window_lo,
  input  logic signed [8:0] window_hi,
  output logic              test_en,
  output logic              test_pol,     // 1 drives current into WE
  output logic              busy,
  output logic              done,
  output logic              pass,
  output logic signed [8:0] count_diff
);

  typedef enum logic [2:0] {WAKE, IDLE, GAP_P, COUNT_P, GAP_N, COUNT_N, DONE} state_t;

  state_t      state;
  logic [7:0]  timer;
  logic [7:0]  ones_p;
  logic [7:0]  ones_n;
  logic        timer_end;
  logic signed [8:0] final_diff;         // ones_p - ones_n with the last counted bit

  assign final_diff = $signed({1'b0, ones_p}) - $signed({1'b0, 8'(ones_n + 8'(bit_in))});

  always_comb begin
    case (state)
      WAKE:             timer_end = (timer == 8'(WAKE_CLOCKS - 1));
      GAP_P, GAP_N:     timer_end = (timer == 8'(GAP_CLOCKS - 1));
      COUNT_P, COUNT_N: timer_end = (timer == 8'(COUNT_CLOCKS - 1));
      default:          timer_end = 1'b0;
    endcase
  end

  // STATE AND COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= WAKE;
      timer      <= '0;
      ones_p     <= '0;
      ones_n     <= '0;
      count_diff <= '0;
      pass       <= 1'b0;
    end else begin
      timer <= timer_end ? '0 : timer + 8'd1;

      case (state)
        WAKE:
          if (timer_end) state <= IDLE;

        IDLE, DONE: begin
          timer <= '0;
          if (start) begin
            state  <= GAP_P;
            ones_p <= '0;
            ones_n <= '0;
          end
        end

        GAP_P:
          if (timer_end) state <= COUNT_P;

        COUNT_P: begin
          ones_p <= ones_p + 8'(bit_in);
          if (timer_end) state <= GAP_N;
        end

        GAP_N:
          if (timer_end) state <= COUNT_N;

        COUNT_N: begin
          ones_n <= ones_n + 8'(bit_in);
          if (timer_end) state <= DONE;
        end

        default:
          state <= IDLE;
      endcase

      // RESULT
      if (state == COUNT_N && timer_end) begin
        count_diff <= final_diff;
        pass       <= (final_diff >= window_lo) && (final_diff <= window_hi);
      end else if ((state == IDLE || state == DONE) && start) begin
        pass <= 1'b0;
      end
    end
  end

  // OUTPUTS
  assign test_en  = (state == GAP_P) || (state == COUNT_P) || (state == GAP_N) || (state == COUNT_N);
  assign test_pol = (state == GAP_P) || (state == COUNT_P);
  assign busy     = test_en;
  assign done     = (state == DONE);

endmodule
