// Power-up successive-approximation search of the OTA offset trim code.
`timescale 1ns/1ps
module trim_sar #(
  parameter int WAIT_CYCLES = 16,  // CMFB settling before the first decision
  parameter int VOTES = 15         // held samples per decision, odd
) (
  input  logic       clk,          // rising edge of trk
  input  logic       rst_n,
  input  logic       cmp,          // 1: held output above the comparator threshold
  output logic [4:0] trim,
  output logic       half,
  output logic       quarter,
  output logic       cal_busy,
  output logic       done
);

  localparam int WAIT_BITS = $clog2(WAIT_CYCLES + 1);
  localparam int VOTE_BITS = $clog2(VOTES + 1);

  typedef enum logic [1:0] {WAIT, SEARCH, FINISHED} state_t;

  state_t               state;
  logic [WAIT_BITS-1:0] wait_count;
  logic [VOTE_BITS-1:0] vote_count;
  logic [VOTE_BITS-1:0] above_count;
  logic [2:0]           step;          // 5 to 1: trim[4:0], 0: half
  logic [5:0]           code;          // {trim, half}, in half-LSB steps

  assign trim = code[5:1];
  assign half = code[0];

  // An unknown or floating comparator output counts as "below".
  logic above;
  assign above = (cmp === 1'b1);

  logic [VOTE_BITS-1:0] above_total;
  logic                 last_vote;
  logic                 clear_bit;
  assign above_total = above_count + VOTE_BITS'(above);
  assign last_vote   = (vote_count == VOTE_BITS'(VOTES - 1));
  assign clear_bit   = (above_total > VOTE_BITS'(VOTES / 2));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= WAIT;
      wait_count  <= '0;
      vote_count  <= '0;
      above_count <= '0;
      step        <= 3'd5;
      code        <= 6'b011111;      // centre: code 15 with half and quarter on
      quarter     <= 1'b1;
      cal_busy    <= 1'b1;
      done        <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          if (wait_count == WAIT_BITS'(WAIT_CYCLES - 1)) begin
            state   <= SEARCH;
            code    <= 6'b100000;
            quarter <= 1'b0;
            step    <= 3'd5;
          end else begin
            wait_count <= wait_count + 1'b1;
          end
        end

        SEARCH: begin
          if (!last_vote) begin
            vote_count  <= vote_count + 1'b1;
            above_count <= above_total;
          end else begin
            vote_count  <= '0;
            above_count <= '0;

            // Each held sample reflects the code set one edge earlier.
            if (clear_bit) begin
              code[step] <= 1'b0;
            end

            // The quarter cell lifts the last code by half a step, which
            // centres the residual on the threshold.
            if (step == 3'd0) begin
              state    <= FINISHED;
              quarter  <= 1'b1;
              cal_busy <= 1'b0;
              done     <= 1'b1;
            end else begin
              code[step - 3'd1] <= 1'b1;
              step <= step - 3'd1;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
